// pll_ctrl with REF starting after rst_n's release; prints every change of irq and when the
// REF loss is first heeded
`timescale 1ns / 1ps

module irq_powerup_tb;

  parameter real REF_DELAY = 3.0;
  parameter bit  POWER_UP = 1'b0;

  logic       REF = 1'b0, rst_n = 1'b1, FBCLK = 1'b0, WCLK = 1'b0, INWIN = 1'b0;
  logic       bus_write = 1'b0;
  logic [3:0] bus_addr = '0;
  logic [7:0] bus_wdata = '0;

  logic       EN_BIAS, EN_RING, PRE, CAL, RSTN, EN_REPLICA, lock, irq;
  logic [1:0] S;
  logic [3:0] B;
  logic [5:0] T, W, WR;
  logic [4:0] N;
  logic [7:0] bus_rdata;

  pll_ctrl dut (.*);

  // the REF-loss synchroniser's flops at a chosen power-up level
  initial begin
    force dut.u_ref_present.meta = POWER_UP;
    force dut.u_ref_present.rst_n = POWER_UP;
    #0.1;
    release dut.u_ref_present.meta;
    release dut.u_ref_present.rst_n;
  end

  // its level once rst_n has fallen, then every change
  initial
    #0.6 $display("irq %b at %0t", irq, $time);

  always @(irq)
    if ($realtime > 0.6)
      $display("irq %b at %0t", irq, $time);

  // The simulation has no clock-to-output delay, so a pulse of the AND that masks the loss can't
  // show. Its two inputs must leave reset on different REF edges instead.
  always @(posedge dut.ref_present)
    $display("present at %0t", $time);

  always @(posedge dut.ref_heeded)
    $display("heeded at %0t", $time);

  always #0.75 FBCLK = !FBCLK;

  // rst_n falls just after power-up, as no REF edge is there to take a held reset in
  initial begin
    #0.5 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    #(REF_DELAY);
    repeat (40) begin
      #2.0 REF = 1'b1;
      #2.0 REF = 1'b0;
    end
    $display("done, irq %b", irq);
    $finish;
  end

endmodule

// Reset test of pll_ctrl: every output must be known from reset on
`timescale 1ns / 1ps

module logic_reset;

  localparam int CYCLES = 300;

  logic       REF = 1'b0, rst_n = 1'b0, FBCLK = 1'b0, WCLK = 1'b0, INWIN = 1'b0;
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

  always #2.0 REF = !REF;
  always #0.75 FBCLK = !FBCLK;
  always #1.1 WCLK = !WCLK;

  // outputs side by side, with their names
  localparam int WIDTH = 45;
  logic [WIDTH-1:0] outputs;
  assign outputs = {EN_BIAS, EN_RING, PRE, CAL, S, RSTN, B, T, W, WR, N, EN_REPLICA, bus_rdata, lock, irq};

  string names[WIDTH];
  int    i;
  initial begin
    i = WIDTH;
    i--; names[i] = "EN_BIAS";
    i--; names[i] = "EN_RING";
    i--; names[i] = "PRE";
    i--; names[i] = "CAL";
    for (int k = 1; k >= 0; k--) begin i--; names[i] = $sformatf("S[%0d]", k); end
    i--; names[i] = "RSTN";
    for (int k = 3; k >= 0; k--) begin i--; names[i] = $sformatf("B[%0d]", k); end
    for (int k = 5; k >= 0; k--) begin i--; names[i] = $sformatf("T[%0d]", k); end
    for (int k = 5; k >= 0; k--) begin i--; names[i] = $sformatf("W[%0d]", k); end
    for (int k = 5; k >= 0; k--) begin i--; names[i] = $sformatf("WR[%0d]", k); end
    for (int k = 4; k >= 0; k--) begin i--; names[i] = $sformatf("N[%0d]", k); end
    i--; names[i] = "EN_REPLICA";
    for (int k = 7; k >= 0; k--) begin i--; names[i] = $sformatf("bus_rdata[%0d]", k); end
    i--; names[i] = "lock";
    i--; names[i] = "irq";
    if (i != 0)
      $fatal(1, "output names do not match the output vector");
  end

  logic [WIDTH-1:0] seen_unknown = '0;
  int               samples = 0;

  task automatic check();
    samples++;
    for (int i = 0; i < WIDTH; i++)
      if ((outputs[i] === 1'bx || outputs[i] === 1'bz) && !seen_unknown[i]) begin
        seen_unknown[i] = 1'b1;
        $display("unknown %s at %0t", names[i], $time);
      end
  endtask

  // reset held for four cycles, then released; every register address is read as it runs
  initial begin
    repeat (4) @(posedge REF);
    #1 check();
    rst_n = 1'b1;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge REF);
      #1 bus_addr = 4'(cycle);
      #0.5 check();
      @(negedge REF);
      #0.5 check();
    end
    $display("samples %0d", samples);
    $display("unknown bits %0d", $countones(seen_unknown));
    $finish;
  end

endmodule

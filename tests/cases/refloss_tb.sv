// refloss on a REF and an FBCLK of set periods; prints each change of lost and REF's pause
`timescale 1ns / 1ps

module refloss_tb;

  parameter int  BITS = 3;
  parameter real REF_HALF = 2.0;
  parameter real FB_HALF = 2.0;
  parameter real FB_DELAY = 0.5;
  parameter int  REF_EDGES = 200;
  parameter real REF_PAUSE = 0.0;
  parameter int  FB_EDGES = 400;

  logic clk_ref = 1'b0, clk_fb = 1'b0, rst_n = 1'b1, lost;
  int   fb_edges = 0, ref_edges = 0;

  refloss #(.BITS(BITS)) dut (.*);

  // REF_EDGES rising edges, then a pause of REF_PAUSE and as many again if it is not 0
  task automatic ref_run();
    repeat (REF_EDGES) begin
      #(REF_HALF) clk_ref = 1'b1;
      ref_edges++;
      #(REF_HALF) clk_ref = 1'b0;
    end
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #0.5 rst_n = 1'b1;
    ref_run();
    $display("ref stopped at fb edge %0d", fb_edges);
    if (REF_PAUSE > 0) begin
      #(REF_PAUSE);
      $display("ref back at fb edge %0d", fb_edges);
      ref_run();
    end
  end

  initial begin
    #(1 + FB_DELAY);
    repeat (FB_EDGES) begin
      #(FB_HALF) clk_fb = 1'b1;
      fb_edges++;
      #(FB_HALF) clk_fb = 1'b0;
    end
    $display("ref_edges %0d fb_edges %0d", ref_edges, fb_edges);
    $finish;
  end

  always @(lost)
    if (!$isunknown(lost) && fb_edges > 0)
      $display("lost %0d at fb edge %0d", lost, fb_edges);

endmodule

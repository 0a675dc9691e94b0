// Declares lock after LOCK_CYCLES cycles in a row with INWIN, and once locked drops it when
// LOL_MISSES of the last LOL_SPAN cycles (this one included) miss the window; each drop
// pulses lost for the sticky LOL flag. Lock can return after another LOCK_CYCLES in a row.
module lockdet
  import pll_regs_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic inwin,
  output logic lock,
  output logic lost
);

  localparam int unsigned RUN_BITS = $clog2(LOCK_CYCLES + 1);

  logic [RUN_BITS-1:0]   run;
  logic [LOL_SPAN-2:0]   history;
  logic [LOL_SPAN-1:0]   misses;
  localparam int unsigned MISS_BITS = $clog2(LOL_SPAN + 1);

  logic [MISS_BITS-1:0]  miss_count;

  assign misses = {history, ~inwin};

  always_comb begin
    miss_count = '0;
    for (int i = 0; i < LOL_SPAN; i++)
      miss_count = miss_count + MISS_BITS'(misses[i]);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run     <= '0;
      history <= '0;
      lock    <= 1'b0;
      lost    <= 1'b0;
    end else if (!enable) begin
      run     <= '0;
      history <= '0;
      lock    <= 1'b0;
      lost    <= 1'b0;
    end else begin
      history <= misses[LOL_SPAN-2:0];
      lost    <= 1'b0;

      if (!inwin)
        run <= '0;
      else if (run != RUN_BITS'(LOCK_CYCLES))
        run <= run + 1'b1;

      if (lock && miss_count >= MISS_BITS'(LOL_MISSES)) begin
        lock <= 1'b0;
        lost <= 1'b1;
        run  <= '0;
      end else if (!lock && inwin && run == RUN_BITS'(LOCK_CYCLES - 1)) begin
        lock <= 1'b1;
      end
    end

endmodule

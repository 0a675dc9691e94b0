// Declares lock after LOCK_CYCLES cycles in a row with INWIN, and once locked drops it after
// LOL_RUN misses in a row; each drop pulses lost for the sticky LOL flag. A locked loop misses
// the window only now and then on its random phase error, never for LOL_RUN cycles together,
// while a real loss misses every cycle. Lock can return after another LOCK_CYCLES in a row.
// After a move of the window trim, INWIN counts as neither a hit nor a miss for WIN_BLANK cycles
// plus its sync latency, while the window settles.
module lockdet
  import pll_regs_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic inwin,
  input  logic moved,
  output logic lock,
  output logic lost
);

  localparam int unsigned RUN_BITS  = $clog2(LOCK_CYCLES + 1);
  localparam int unsigned MISS_BITS = $clog2(LOL_RUN + 1);
  localparam int unsigned BLANK      = WIN_BLANK + INWIN_LATENCY;
  localparam int unsigned BLANK_BITS = $clog2(BLANK + 1);

  logic [RUN_BITS-1:0]   run;
  logic [MISS_BITS-1:0]  misses;
  logic [BLANK_BITS-1:0] blank;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run    <= '0;
      misses <= '0;
      blank  <= '0;
      lock   <= 1'b0;
      lost   <= 1'b0;
    end else if (!enable) begin
      run    <= '0;
      misses <= '0;
      blank  <= '0;
      lock   <= 1'b0;
      lost   <= 1'b0;
    end else if (blank != 0) begin
      blank <= moved ? BLANK_BITS'(BLANK) : blank - 1'b1;
      lost  <= 1'b0;
    end else begin
      lost <= 1'b0;
      if (moved)
        blank <= BLANK_BITS'(BLANK);

      if (!inwin)
        run <= '0;
      else if (run != RUN_BITS'(LOCK_CYCLES))
        run <= run + 1'b1;

      if (inwin || !lock)
        misses <= '0;
      else if (misses != MISS_BITS'(LOL_RUN))
        misses <= misses + 1'b1;

      if (lock && !inwin && misses == MISS_BITS'(LOL_RUN - 1)) begin
        lock   <= 1'b0;
        lost   <= 1'b1;
        run    <= '0;
        misses <= '0;
      end else if (!lock && inwin && run == RUN_BITS'(LOCK_CYCLES - 1)) begin
        lock <= 1'b1;
      end
    end

endmodule

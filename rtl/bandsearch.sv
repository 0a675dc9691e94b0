// Picks the band whose divider count over BAND_CYCLES at VMID is nearest BAND_TARGET. A binary
// search from the MSB keeps each candidate that still counts at least the target, so it ends
// on the slowest band that is fast enough; one more count then makes both that band and the
// next slower one known, and the nearer of the two wins (a tie goes to the faster). When the
// search ends against band 0 or band 15 off target, the end band is counted again at the
// level that pushes it towards the target, and CAL_FAIL is raised if even that misses.
module bandsearch
  import pll_regs_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  abort,
  input  logic                  go,
  input  logic [COUNT_BITS-1:0] count,
  output logic [3:0]            band,
  output logic [1:0]            level,
  output logic                  done,
  output logic                  fail
);

  localparam logic [1:0] VLO = 2'b00, VMID = 2'b01, VHI = 2'b10;

  typedef enum logic [2:0] {IDLE, SEARCH, NEIGHBOUR, END_CHECK} step_t;

  step_t                 step;
  logic [3:0]            best;
  logic [1:0]            bit_index;
  logic [COUNT_BITS-1:0] count_best, count_next;
  logic                  start;

  logic                  done_meter;
  logic [COUNT_BITS-1:0] result;

  meter #(.BITS(COUNT_BITS), .WAIT(SETTLE_WAIT), .CYCLES(BAND_CYCLES)) u_meter (
    .clk, .rst_n, .abort, .start,
    .count,
    .done   (done_meter),
    .result
  );

  // distance of a count from the target
  function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] value);
    return value >= COUNT_BITS'(BAND_TARGET) ? value - COUNT_BITS'(BAND_TARGET)
                                             : COUNT_BITS'(BAND_TARGET) - value;
  endfunction

  // search step
  logic       keep;
  logic [3:0] best_kept;

  assign keep      = result >= COUNT_BITS'(BAND_TARGET);
  assign best_kept = keep ? band : best;

  // the choice, once the counts of the best band and the next slower one are known
  logic                  decide;
  logic [3:0]            decide_band;
  logic [COUNT_BITS-1:0] decide_best, decide_next;

  always_comb begin
    decide      = 1'b0;
    decide_band = best;
    decide_best = count_best;
    decide_next = count_next;
    if (step == SEARCH && done_meter && bit_index == 0 && best_kept == 4'd15) begin
      decide      = 1'b1;
      decide_band = 4'd15;
      decide_best = result;
    end
    if (step == NEIGHBOUR && done_meter) begin
      decide = 1'b1;
      if (band == best)
        decide_best = result;
      else
        decide_next = result;
    end
  end

  logic       too_slow, too_fast;
  logic [3:0] pick;

  assign too_slow = decide_band == 4'd0 && decide_best < COUNT_BITS'(BAND_TARGET);
  assign too_fast = decide_band == 4'd15 && decide_best > COUNT_BITS'(BAND_TARGET);
  assign pick     = decide_band != 4'd15 && distance(decide_next) < distance(decide_best)
                    ? decide_band + 1'b1 : decide_band;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step       <= IDLE;
      best       <= '0;
      bit_index  <= '0;
      count_best <= '0;
      count_next <= '0;
      band       <= '0;
      level      <= VMID;
      start      <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else if (abort) begin
      step       <= IDLE;
      best       <= '0;
      band       <= '0;
      level      <= VMID;
      start      <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else begin
      start <= 1'b0;
      done  <= 1'b0;

      case (step)
        IDLE:
          if (go) begin
            step      <= SEARCH;
            best      <= '0;
            bit_index <= 2'd3;
            band      <= 4'b1000;
            level     <= VMID;
            start     <= 1'b1;
          end

        SEARCH:
          if (done_meter) begin
            best <= best_kept;
            if (keep)
              count_best <= result;
            else
              count_next <= result;

            // Band 0 was never counted if nothing was kept; band 15 has no slower neighbour.
            if (bit_index != 0) begin
              bit_index <= bit_index - 1'b1;
              band      <= best_kept | (4'b0001 << (bit_index - 1'b1));
              start     <= 1'b1;
            end else if (best_kept != 4'd15) begin
              step  <= NEIGHBOUR;
              band  <= best_kept == 4'd0 ? 4'd0 : best_kept + 1'b1;
              start <= 1'b1;
            end
          end

        NEIGHBOUR: ;

        END_CHECK:
          if (done_meter) begin
            step  <= IDLE;
            level <= VMID;
            done  <= 1'b1;
            if (level == VHI ? result < COUNT_BITS'(BAND_TARGET) : result > COUNT_BITS'(BAND_TARGET))
              fail <= 1'b1;
            else
              band <= pick;
          end

        default:
          step <= IDLE;
      endcase

      if (decide) begin
        best       <= decide_band;
        count_best <= decide_best;
        count_next <= decide_next;
        if (too_slow || too_fast) begin
          step  <= END_CHECK;
          band  <= decide_band;
          level <= too_slow ? VHI : VLO;
          start <= 1'b1;
        end else begin
          step <= IDLE;
          band <= pick;
          done <= 1'b1;
        end
      end
    end

endmodule

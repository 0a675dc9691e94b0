// Trims the phase window against its replica, which has a trim word of its own (WR). At
// calibration a binary search from the MSB puts each trial word on the replica, counts WCLK over
// WCYCLES and keeps the bit while the count is above WTARGET (the replica too fast, so the window
// too narrow); the window takes the result at the end. A search that ends at either end of the
// word on the wrong side of its target fails. While locked, the replica is recounted every
// RECOUNT_CYCLES at the window's word and, if needed, at the word above, and the window moves
// one word towards the search's answer.
module wincal
  import pll_regs_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  abort,
  input  logic                  go,
  input  logic                  locked,
  input  logic                  hold,
  input  logic [COUNT_BITS-1:0] count,
  output logic [5:0]            wtrim,
  output logic [5:0]            replica_word,
  output logic                  enable,
  output logic                  done,
  output logic                  fail
);

  localparam int unsigned SINCE_BITS = $clog2(RECOUNT_CYCLES);

  typedef enum logic [2:0] {IDLE, SEARCH, FLOOR, AT, ABOVE} phase_t;

  phase_t                phase;
  logic [5:0]            kept;
  logic [2:0]            bit_index;
  logic [SINCE_BITS-1:0] since;
  logic                  start;

  // a recount stops as soon as lock falls or the override holds the window
  logic recounting, cancel;

  assign recounting = phase == AT || phase == ABOVE;
  assign cancel     = recounting && (!locked || hold);

  logic                  done_meter;
  logic [COUNT_BITS-1:0] result;
  logic                  fast;

  meter #(.BITS(COUNT_BITS), .WAIT(WIN_WAIT), .CYCLES(WCYCLES)) u_meter (
    .clk, .rst_n, .abort (abort || cancel), .start,
    .count,
    .done   (done_meter),
    .result
  );

  assign fast = result > COUNT_BITS'(WTARGET);

  logic [5:0] kept_next;

  assign kept_next = fast ? replica_word : kept;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase        <= IDLE;
      kept         <= '0;
      bit_index    <= '0;
      since        <= '0;
      start        <= 1'b0;
      wtrim        <= 6'(W_RESET);
      replica_word <= 6'(W_RESET);
      enable       <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else if (abort) begin
      phase        <= IDLE;
      kept         <= '0;
      since        <= '0;
      start        <= 1'b0;
      wtrim        <= 6'(W_RESET);
      replica_word <= 6'(W_RESET);
      enable       <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else begin
      start <= 1'b0;
      done  <= 1'b0;

      if (go) begin
        phase        <= SEARCH;
        kept         <= '0;
        bit_index    <= 3'd5;
        replica_word <= 6'b100000;
        enable       <= 1'b1;
        start        <= 1'b1;
        fail         <= 1'b0;
      end else if (cancel) begin
        phase        <= IDLE;
        since        <= '0;
        replica_word <= wtrim;
        enable       <= 1'b0;
      end else begin
        case (phase)
          IDLE:
            if (!locked || hold) begin
              since <= '0;
            end else if (since == SINCE_BITS'(RECOUNT_CYCLES - 1)) begin
              phase        <= AT;
              since        <= '0;
              replica_word <= wtrim;
              enable       <= 1'b1;
              start        <= 1'b1;
            end else begin
              since <= since + 1'b1;
            end

          // calibration
          SEARCH:
            if (done_meter) begin
              kept <= kept_next;
              if (bit_index != 0) begin
                bit_index    <= bit_index - 1'b1;
                replica_word <= kept_next | (6'b000001 << (bit_index - 1'b1));
                start        <= 1'b1;
              end else if (kept_next == 0) begin
                // word 0 is never a trial word, so it is counted once to tell a right answer
                // from a dead or slow replica
                phase        <= FLOOR;
                replica_word <= '0;
                start        <= 1'b1;
              end else begin
                phase        <= IDLE;
                wtrim        <= kept_next;
                replica_word <= kept_next;
                enable       <= 1'b0;
                done         <= 1'b1;
                fail         <= &kept_next;
              end
            end
          FLOOR:
            if (done_meter) begin
              phase  <= IDLE;
              wtrim  <= '0;
              enable <= 1'b0;
              done   <= 1'b1;
              fail   <= !fast;
            end

          // recount in lock
          AT:
            if (done_meter) begin
              if (!fast || wtrim == 6'd63) begin
                phase        <= IDLE;
                enable       <= 1'b0;
                if (!fast && wtrim != 0) begin
                  wtrim        <= wtrim - 1'b1;
                  replica_word <= wtrim - 1'b1;
                end
              end else begin
                phase        <= ABOVE;
                replica_word <= wtrim + 1'b1;
                start        <= 1'b1;
              end
            end
          ABOVE:
            if (done_meter) begin
              phase  <= IDLE;
              enable <= 1'b0;
              if (fast)
                wtrim <= replica_word;
              else
                replica_word <= wtrim;
            end

          default:
            phase <= IDLE;
        endcase
      end
    end

endmodule

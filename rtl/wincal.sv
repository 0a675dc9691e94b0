// Trims the phase window against its replica. A binary search on the trim word from the MSB
// tries each bit set, counts the replica clock over WCYCLES, and keeps the bit while the count
// is still above WTARGET (the replica too fast, so the window too narrow). The replica is
// enabled for the whole search.
module wincal
  import pll_regs_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  abort,
  input  logic                  go,
  input  logic [COUNT_BITS-1:0] count,
  output logic [5:0]            wtrim,
  output logic                  enable,
  output logic                  done
);

  logic [5:0]            kept;
  logic [2:0]            bit_index;
  logic                  start;

  logic                  done_meter;
  logic [COUNT_BITS-1:0] result;

  meter #(.BITS(COUNT_BITS), .WAIT(WIN_WAIT), .CYCLES(WCYCLES)) u_meter (
    .clk, .rst_n, .abort, .start,
    .count,
    .done   (done_meter),
    .result
  );

  logic [5:0] kept_next;

  assign kept_next = result > COUNT_BITS'(WTARGET) ? wtrim : kept;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      kept      <= '0;
      bit_index <= '0;
      start     <= 1'b0;
      wtrim     <= 6'(W_RESET);
      enable    <= 1'b0;
      done      <= 1'b0;
    end else if (abort) begin
      kept   <= '0;
      start  <= 1'b0;
      wtrim  <= 6'(W_RESET);
      enable <= 1'b0;
      done   <= 1'b0;
    end else begin
      start <= 1'b0;
      done  <= 1'b0;

      if (go) begin
        kept      <= '0;
        bit_index <= 3'd5;
        wtrim     <= 6'b100000;
        enable    <= 1'b1;
        start     <= 1'b1;
      end else if (enable && done_meter) begin
        kept <= kept_next;
        if (bit_index != 0) begin
          bit_index <= bit_index - 1'b1;
          wtrim     <= kept_next | (6'b000001 << (bit_index - 1'b1));
          start     <= 1'b1;
        end else begin
          wtrim  <= kept_next;
          enable <= 1'b0;
          done   <= 1'b1;
        end
      end
    end

endmodule

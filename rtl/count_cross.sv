// Counts rising edges of a fast clock and brings the count into the REF domain. The counter
// runs in the counted clock's own domain and keeps a registered Gray copy, so at most one bit
// moves at a time; two REF flops take the Gray word across and it is turned back into binary.
// The counter leaves reset on whichever edge of the counted clock comes first, which only
// moves bit 0, so its reset release needs no synchroniser of its own.
module count_cross #(
  parameter int unsigned BITS = 10
) (
  input  logic            clk_count,
  input  logic            clk,
  input  logic            rst_n,
  output logic [BITS-1:0] count
);

  logic [BITS-1:0] binary, binary_next, gray;
  logic [BITS-1:0] meta, synced;

  assign binary_next = binary + 1'b1;

  // counted clock's domain
  always_ff @(posedge clk_count or negedge rst_n)
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // two REF flops
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta   <= '0;
      synced <= '0;
    end else begin
      meta   <= gray;
      synced <= meta;
    end

  // Gray to binary
  always_comb
    for (int i = 0; i < BITS; i++)
      count[i] = ^(synced >> i);

endmodule

// Sees REF stop from FBCLK's domain, where the logic on REF cannot. REF's edges are counted in a
// small Gray counter, which FBCLK takes across through two flops; REF_LOSS_EDGES FBCLK edges in a
// row without a change raise lost, and the first change clears it. A single toggling bit would
// not do: FB at exactly half REF's rate would sample it at the same level every time. With BITS
// bits a running REF can read as lost only with FB near REF / 2^BITS or a lower multiple of that
// period (REF/8, REF/16 for three bits). The slowest FB is band 15 at VLO with N = 24, which stays
// above a quarter of REF at every corner and crossing. A slow FB never hides a real loss.
module refloss
  import pll_regs_pkg::*;
#(
  parameter int unsigned BITS = 3
) (
  input  logic clk_ref,
  input  logic clk_fb,
  input  logic rst_n,
  output logic lost
);

  localparam int unsigned IDLE_BITS = $clog2(REF_LOSS_EDGES + 1);

  // REF's domain
  logic [BITS-1:0] binary, binary_next, gray;

  assign binary_next = binary + 1'b1;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // FBCLK's domain
  logic [BITS-1:0]      meta, seen, last;
  logic [IDLE_BITS-1:0] idle;

  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      meta <= '0;
      seen <= '0;
      last <= '0;
      idle <= '0;
      lost <= 1'b0;
    end else begin
      meta <= gray;
      seen <= meta;
      last <= seen;

      if (seen != last) begin
        idle <= '0;
        lost <= 1'b0;
      end else if (idle != IDLE_BITS'(REF_LOSS_EDGES)) begin
        idle <= idle + 1'b1;
        if (idle == IDLE_BITS'(REF_LOSS_EDGES - 1))
          lost <= 1'b1;
      end
    end

endmodule

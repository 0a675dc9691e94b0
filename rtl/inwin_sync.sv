// INWIN into the REF domain: two flops on REF's falling edge, half a cycle after the pwd latches
module inwin_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic inwin,
  output logic inwin_synced
);

  logic meta;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      meta         <= 1'b0;
      inwin_synced <= 1'b0;
    end else begin
      meta         <= inwin;
      inwin_synced <= meta;
    end

endmodule

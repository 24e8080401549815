// =============================================================================
// dq_reset_sync.sv   Reset synchroniser of one clock domain
// =============================================================================

module dq_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic domain_rst_n
);

  logic meta;

  // asserts at once, releases on the second clock edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta         <= 1'b0;
      domain_rst_n <= 1'b0;
    end else begin
      meta         <= 1'b1;
      domain_rst_n <= meta;
    end
  end

endmodule

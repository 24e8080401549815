// =============================================================================
// dq_sync.sv   Bench synchroniser with flop delays modelled
// =============================================================================

// Stands in for the product's two-flop synchroniser in the logic bench. The
// input reaches the first flop one launch clock-to-output, wire and setup time
// after it changes, so an edge that falls within that window of a launch
// captures the old value, as zero-delay RTL never would. The window is the
// longest that the flow's constraints allow on the FIFO's pointers.

module dq_sync #(
  parameter int unsigned Width = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [Width-1:0] d,
  output logic [Width-1:0] q
);

  localparam realtime Window = 1500ps;

  logic [Width-1:0] late = '0;
  logic [Width-1:0] meta;

  always @(d) late <= #(Window) d;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= '0;
      q    <= '0;
    end else begin
      meta <= late;
      q    <= meta;
    end
  end

endmodule

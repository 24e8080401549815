// =============================================================================
// dq_gearbox.sv   Word to stream gearbox, both directions
// =============================================================================

module dq_gearbox (
  input  logic        clk,
  input  logic        ck250,
  input  logic        clk_rst_n,
  input  logic        ck250_rst_n,

  // transmit, words on clk
  input  logic [15:0] send_word,
  input  logic [15:0] send_strobe,
  input  logic        send_enable,
  output logic [7:0]  tx_data,
  output logic [7:0]  dqs_data,
  output logic        tx_en,

  // receive, groups on rx_ck250
  input  logic        rx_ck250,
  input  logic        rx_rst_n,
  input  logic        rx_restart,
  input  logic [7:0]  rx_data,
  output logic [15:0] rx_pair,
  output logic        rx_write
);

  // ---------------------------------------------------------------------------
  // Transmit
  // ---------------------------------------------------------------------------

  // clk and CK250 rise together. The toggle is sampled on CK250 before it
  // moves, so it differs from its copy only on the edge between two clk edges,
  // which sends the low group. The coincident edge then sends the high group
  // of the same word, as send_word has not yet changed.
  logic word_toggle;
  logic toggle_seen;

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) word_toggle <= 1'b0;
    else            word_toggle <= ~word_toggle;
  end

  always_ff @(posedge ck250 or negedge ck250_rst_n) begin
    if (!ck250_rst_n) begin
      toggle_seen <= 1'b0;
      tx_data     <= '0;
      dqs_data    <= '0;
      tx_en       <= 1'b0;
    end else begin
      toggle_seen <= word_toggle;
      tx_en       <= send_enable;
      if (word_toggle != toggle_seen) begin
        tx_data  <= send_word[7:0];
        dqs_data <= send_strobe[7:0];
      end else begin
        tx_data  <= send_word[15:8];
        dqs_data <= send_strobe[15:8];
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Receive
  // ---------------------------------------------------------------------------

  // The group phase restarts with the divider. rx_restart is released while
  // DQS is held low, when rx_ck250 has no edges. rx_rst_n is released by the
  // first two edges of the first burst after reset, an even count, so the
  // groups pair as they do after rx_restart and only that burst's first word
  // is lost.
  logic       group_rst_n;
  logic       second;
  logic [7:0] first_group;

  assign group_rst_n = rx_rst_n & ~rx_restart;

  always_ff @(posedge rx_ck250 or negedge group_rst_n) begin
    if (!group_rst_n) begin
      second      <= 1'b0;
      first_group <= '0;
    end else begin
      second <= ~second;
      if (!second) first_group <= rx_data;
    end
  end

  assign rx_pair  = {rx_data, first_group};
  assign rx_write = second;

endmodule

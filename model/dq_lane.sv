// =============================================================================
// dq_lane.sv   Writer and reader logic around the lane model
// =============================================================================

`timescale 1ps/1fs

module dq_lane (
  input  logic        clk,
  input  logic        ck250,
  input  logic        rst_n,

  input  logic [3:0]  wr_addr,
  input  logic [15:0] wr_wdata,
  input  logic        wr_write,
  output logic [15:0] wr_rdata,

  input  logic [3:0]  rd_addr,
  input  logic [15:0] rd_wdata,
  input  logic        rd_write,
  output logic [15:0] rd_rdata,

  input  logic [15:0] tx_word,
  input  logic        tx_valid,
  output logic        tx_ready,
  output logic [15:0] rx_word,
  output logic        rx_valid
);

  // ---------------------------------------------------------------------------
  // Nets between the slices and the model
  // ---------------------------------------------------------------------------

  logic [1:0] write_to_read;
  logic [1:0] read_to_write;

  // writer slice
  logic [7:0] w_tx_data;
  logic [7:0] w_dqs_data;
  logic       w_tx_en;
  logic [2:0] w_tap_enable;

  // reader slice
  logic       r_odt_en;
  logic [5:0] r_term_code;
  logic [4:0] r_vref_code;
  logic [5:0] r_delay_code;
  logic       r_dqs_gate;
  logic       r_div_reset;
  logic       r_cal_clk;
  logic       r_cal_swap;
  logic       r_cal_out;
  logic [7:0] r_rx_data;
  logic [7:0] r_rx_sliced;
  logic       r_rx_ck250;

  // Bits the bench turns wrong on their way to the reader's gearbox
  logic [7:0] rx_flip = '0;

  assign r_rx_data = r_rx_sliced ^ rx_flip;

  // ---------------------------------------------------------------------------
  // Writer slice
  // ---------------------------------------------------------------------------

  // Its receive half is idle, as is the reader's transmit half.
  dq_logic u_write (
    .clk        (clk),
    .ck250      (ck250),
    .rst_n      (rst_n),
    .reg_addr   (wr_addr),
    .reg_wdata  (wr_wdata),
    .reg_write  (wr_write),
    .reg_rdata  (wr_rdata),
    .tx_word    (tx_word),
    .tx_valid   (tx_valid),
    .tx_ready   (tx_ready),
    .rx_word    (),
    .rx_valid   (),
    .peer_out   (write_to_read),
    .peer_in    (read_to_write),
    .tx_data    (w_tx_data),
    .dqs_data   (w_dqs_data),
    .tx_en      (w_tx_en),
    .tap_enable (w_tap_enable),
    .odt_en     (),
    .term_code  (),
    .vref_code  (),
    .delay_code (),
    .dqs_gate   (),
    .div_reset  (),
    .cal_clk    (),
    .cal_swap   (),
    .cal_out    (1'b0),
    .rx_data    (8'h00),
    .rx_ck250   (1'b0)
  );

  // ---------------------------------------------------------------------------
  // Reader slice
  // ---------------------------------------------------------------------------

  dq_logic u_read (
    .clk        (clk),
    .ck250      (ck250),
    .rst_n      (rst_n),
    .reg_addr   (rd_addr),
    .reg_wdata  (rd_wdata),
    .reg_write  (rd_write),
    .reg_rdata  (rd_rdata),
    .tx_word    (16'h0000),
    .tx_valid   (1'b0),
    .tx_ready   (),
    .rx_word    (rx_word),
    .rx_valid   (rx_valid),
    .peer_out   (read_to_write),
    .peer_in    (write_to_read),
    .tx_data    (),
    .dqs_data   (),
    .tx_en      (),
    .tap_enable (),
    .odt_en     (r_odt_en),
    .term_code  (r_term_code),
    .vref_code  (r_vref_code),
    .delay_code (r_delay_code),
    .dqs_gate   (r_dqs_gate),
    .div_reset  (r_div_reset),
    .cal_clk    (r_cal_clk),
    .cal_swap   (r_cal_swap),
    .cal_out    (r_cal_out),
    .rx_data    (r_rx_data),
    .rx_ck250   (r_rx_ck250)
  );

  // ---------------------------------------------------------------------------
  // Analog lane
  // ---------------------------------------------------------------------------

  dq_lane_model u_model (
    .ck250      (ck250),
    .tx_data    (w_tx_data),
    .dqs_data   (w_dqs_data),
    .tx_en      (w_tx_en),
    .tap_enable (w_tap_enable),
    .odt_en     (r_odt_en),
    .term_code  (r_term_code),
    .vref_code  (r_vref_code),
    .delay_code (r_delay_code),
    .dqs_gate   (r_dqs_gate),
    .div_reset  (r_div_reset),
    .cal_clk    (r_cal_clk),
    .cal_swap   (r_cal_swap),
    .cal_out    (r_cal_out),
    .rx_data    (r_rx_sliced),
    .rx_ck250   (r_rx_ck250)
  );

endmodule

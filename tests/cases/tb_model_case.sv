// =============================================================================
// tb_model_case.sv   Lane model alone, for the model's unit tests
// =============================================================================

`timescale 1ps/1fs

/* verilator lint_off ZERODLY */

module tb_model_case;

  localparam real WordPs  = 4000.0;
  localparam real FirstPs = 1000.0;

  logic       ck250      = 1'b0;
  logic [7:0] tx_data    = '0;
  logic [7:0] dqs_data   = '0;
  logic       tx_en      = 1'b1;
  logic [2:0] tap_enable = 3'b111;
  logic [5:0] term_code  = '0;
  logic [4:0] vref_code  = 5'd15;
  logic [5:0] delay_code = 6'd30;
  logic       dqs_gate   = 1'b0;
  logic       div_reset  = 1'b1;
  logic       cal_clk    = 1'b0;
  logic       cal_swap   = 1'b0;
  logic       cal_out;
  logic [7:0] rx_data;
  logic       rx_ck250;

  dq_lane_model u_model (
    .ck250      (ck250),
    .tx_data    (tx_data),
    .dqs_data   (dqs_data),
    .tx_en      (tx_en),
    .tap_enable (tap_enable),
    .odt_en     (1'b1),
    .term_code  (term_code),
    .vref_code  (vref_code),
    .delay_code (delay_code),
    .dqs_gate   (dqs_gate),
    .div_reset  (div_reset),
    .cal_clk    (cal_clk),
    .cal_swap   (cal_swap),
    .cal_out    (cal_out),
    .rx_data    (rx_data),
    .rx_ck250   (rx_ck250)
  );

  // ---------------------------------------------------------------------------
  // Serial bits on DQ, 1010 on DQS, words from the first CK250 edge
  // ---------------------------------------------------------------------------

  bit serial[$];

  task automatic send(int words);
    string path, text;
    int    fd;
    if (!$value$plusargs("bits=%s", path)) $fatal(1, "no +bits");
    fd = $fopen(path, "r");
    if (fd == 0 || $fgets(text, fd) <= 0) $fatal(1, "cannot read %s", path);
    for (int k = 0; k < text.len(); k++)
      if (text.getc(k) == "0" || text.getc(k) == "1") serial.push_back(text.getc(k) == "1");
    if ($test$plusargs("main_only")) tap_enable = 3'b000;
    #(FirstPs);
    repeat (words) begin
      ck250 = 1'b1;
      #(1000.0);
      for (int j = 0; j < 8; j++) tx_data[j] = (serial.size() > 0) ? serial.pop_front() : 1'b0;
      dqs_data = 8'h55;
      #(WordPs / 2 - 1000.0);
      ck250 = 1'b0;
      #(WordPs / 2);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Receive: every word on rx_ck250 rising
  // ---------------------------------------------------------------------------

  int received = 0;

  always @(posedge rx_ck250) begin
    $display("rx %0d %08b %0.1f", received, rx_data, $realtime);
    received++;
  end

  // ---------------------------------------------------------------------------
  // Runs
  // ---------------------------------------------------------------------------

  initial begin
    string mode;
    int    words;
    int    code;
    real   vref_at;
    if (!$value$plusargs("case=%s", mode)) $fatal(1, "no +case");
    if (!$value$plusargs("words=%d", words)) words = 40;
    if ($value$plusargs("term_code=%d", code)) term_code = code[5:0];

    // the swept Vref jumps to code 31, above every level, at the time given
    if ($value$plusargs("vref_at_ps=%f", vref_at)) fork begin #(vref_at); vref_code = 5'd31; end join_none

    if (mode == "far") send(words);

    if (mode == "rx") begin
      fork send(words); join_none
      #(FirstPs + 6 * WordPs);
      dqs_gate = 1'b1;
      #(10 * WordPs);
      div_reset = 1'b0;
      #((words - 16) * WordPs);
    end

    if (mode == "cal") begin
      for (int swap = 0; swap < 2; swap++)
        for (int code = 0; code < 64; code++) begin
          cal_swap  = swap[0];
          term_code = code[5:0];
          #(4000.0);
          cal_clk = 1'b1;
          #(4000.0);
          $display("cal %0d %0d %0d", swap, code, cal_out);
          cal_clk = 1'b0;
        end
    end

    $finish;
  end

endmodule

// =============================================================================
// tb_model.sv   Training and far-pad runs of the lane model
// =============================================================================

`timescale 1ps/1fs

// Delays are computed at run time and are never zero.
/* verilator lint_off ZERODLY */

module tb_model;

  // ---------------------------------------------------------------------------
  // Run settings
  // ---------------------------------------------------------------------------

  localparam real WordPs   = 4000.0;     // CK250 period
  localparam real FirstPs  = 1000.0;     // first CK250 rising edge
  localparam real ArrivePs = 1000.0;     // streams change after CK250 rising

  string mode;
  int    max_clocks;
  bit    main_only;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no run mode given (+mode=train, calibrate or eye)");
    if (mode != "train" && mode != "calibrate" && mode != "eye") $fatal(1, "unknown mode %s", mode);
    if (!$value$plusargs("max_clocks=%d", max_clocks)) max_clocks = 200000;
    main_only = $test$plusargs("main_only");
  end

  // ---------------------------------------------------------------------------
  // Training: both slices around the model
  // ---------------------------------------------------------------------------

  logic        clk   = 1'b0;
  logic        ck250 = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  wr_addr  = '0;
  logic [15:0] wr_wdata = '0;
  logic        wr_write = 1'b0;
  logic [15:0] wr_rdata;
  logic [3:0]  rd_addr  = '0;
  logic [15:0] rd_wdata = '0;
  logic        rd_write = 1'b0;
  logic [15:0] rd_rdata;
  logic        tx_ready;
  logic [15:0] rx_word;
  logic        rx_valid;

  dq_lane u_lane (
    .clk      (clk),
    .ck250    (ck250),
    .rst_n    (rst_n),
    .wr_addr  (wr_addr),
    .wr_wdata (wr_wdata),
    .wr_write (wr_write),
    .wr_rdata (wr_rdata),
    .rd_addr  (rd_addr),
    .rd_wdata (rd_wdata),
    .rd_write (rd_write),
    .rd_rdata (rd_rdata),
    .tx_word  (16'h0000),
    .tx_valid (1'b0),
    .tx_ready (tx_ready),
    .rx_word  (rx_word),
    .rx_valid (rx_valid)
  );

  task automatic write_register(bit reader, logic [3:0] address, logic [15:0] value);
    @(negedge clk);
    if (reader) begin rd_addr = address; rd_wdata = value; rd_write = 1'b1; end
    else        begin wr_addr = address; wr_wdata = value; wr_write = 1'b1; end
    @(negedge clk);
    rd_write = 1'b0;
    wr_write = 1'b0;
  endtask

  task automatic read_register(logic [3:0] address, output logic [15:0] value);
    @(negedge clk);
    rd_addr = address;
    @(negedge clk);
    @(negedge clk);
    value = rd_rdata;
  endtask

  task automatic start_training();
    // word clock and CK250, rising edges together
    fork
      begin #(FirstPs); forever begin ck250 = 1'b1; #(WordPs / 2); ck250 = 1'b0; #(WordPs / 2); end end
      begin #(FirstPs); forever begin clk = 1'b1; #(WordPs); clk = 1'b0; #(WordPs); end end
    join_none

    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);

    // control: bit 0 start, bit 1 main-only, bit 3 read
    write_register(1, 4'd0, 16'h0009);
    write_register(0, 4'd0, {14'b0, main_only, 1'b1});
  endtask

  task automatic train();
    logic [15:0] status, term, vref, delay, low, high;
    int          clocks;

    start_training();
    clocks = 0;
    rd_addr = 4'd4;
    forever begin
      @(negedge clk);
      clocks++;
      if (rd_rdata[3:0] != 4'b0000) break;
      if (clocks >= max_clocks) begin
        $display("tb: no done and no time-out after %0d word clocks", clocks);
        $display("tb: train_clocks = %0d", clocks);
        $display("tb: status = %0d", rd_rdata);
        $finish;
      end
    end

    read_register(4'd4, status);
    read_register(4'd1, term);
    read_register(4'd2, vref);
    read_register(4'd3, delay);
    read_register(4'd6, low);
    read_register(4'd7, high);
    $display("tb: status = %0d", status);
    $display("tb: train_clocks = %0d", {high[3:0], low});
    $display("tb: term_code = %0d", term);
    $display("tb: vref_code = %0d", vref);
    $display("tb: delay_code = %0d", delay);
    $finish;
  endtask

  // Calibration alone ends when the reader leaves its first phase (status
  // bits 5:4 at 2) or reports a time-out.
  task automatic calibrate();
    logic [15:0] status, term;
    int          clocks;

    start_training();
    clocks = 0;
    rd_addr = 4'd4;
    forever begin
      @(negedge clk);
      clocks++;
      if (rd_rdata[5:4] == 2'd2 || rd_rdata[3:0] != 4'b0000) break;
      if (clocks >= max_clocks) begin
        $display("tb: calibration still running after %0d word clocks", clocks);
        $display("tb: calibration_clocks = %0d", clocks);
        $display("tb: status = %0d", rd_rdata);
        $finish;
      end
    end

    read_register(4'd4, status);
    read_register(4'd1, term);
    $display("tb: status = %0d", status);
    $display("tb: calibration_clocks = %0d", clocks);
    $display("tb: term_code = %0d", term);
    $finish;
  endtask

  // ---------------------------------------------------------------------------
  // Far-pad run: the model alone, serial bits from a file
  // ---------------------------------------------------------------------------

  logic       eye_ck250  = 1'b0;
  logic [7:0] eye_data   = '0;
  logic [7:0] eye_strobe = 8'h55;     // 1010 on DQS, even streams high
  logic [2:0] eye_taps;
  logic [5:0] eye_term = '0;
  logic       eye_cal_out;
  logic [7:0] eye_rx_data;
  logic       eye_rx_ck250;

  assign eye_taps = main_only ? 3'b000 : 3'b111;

  dq_lane_model u_eye (
    .ck250      (eye_ck250),
    .tx_data    (eye_data),
    .dqs_data   (eye_strobe),
    .tx_en      (1'b1),
    .tap_enable (eye_taps),
    .odt_en     (1'b1),
    .term_code  (eye_term),
    .vref_code  (5'd0),
    .delay_code (6'd0),
    .dqs_gate   (1'b0),
    .div_reset  (1'b1),
    .cal_clk    (1'b0),
    .cal_swap   (1'b0),
    .cal_out    (eye_cal_out),
    .rx_data    (eye_rx_data),
    .rx_ck250   (eye_rx_ck250)
  );

  // Word w leaves on the CK250 edge at FirstPs + w * WordPs, stream j
  // carrying serial bit 8w + j, and zeros follow the last word. The far pad
  // is terminated at the code given.
  task automatic far_pad();
    string path, text;
    int    fd;
    int    code;
    real   stop_ps;
    bit    serial[$];
    if (!$value$plusargs("bits=%s", path)) $fatal(1, "no bit file given (+bits=FILE)");
    if (!$value$plusargs("stop_ps=%f", stop_ps)) $fatal(1, "no stop time given (+stop_ps=T)");
    if (!$value$plusargs("term_code=%d", code)) $fatal(1, "no termination code given (+term_code=N)");
    if (code < 0 || code > 63) $fatal(1, "+term_code must lie in 0 to 63");
    eye_term = code[5:0];
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot read %s", path);
    if ($fgets(text, fd) <= 0) $fatal(1, "%s is empty", path);
    $fclose(fd);
    for (int k = 0; k < text.len(); k++) begin
      if (text.getc(k) == "0" || text.getc(k) == "1") serial.push_back(text.getc(k) == "1");
      else if (text.getc(k) != "\n") $fatal(1, "%s holds a character that is not a bit", path);
    end
    if (serial.size() == 0 || serial.size() % 8 != 0) $fatal(1, "%s holds no whole words", path);

    fork
      begin #(stop_ps); $finish; end
    join_none
    #(FirstPs);
    forever begin
      eye_ck250 = 1'b1;
      #(ArrivePs);
      for (int j = 0; j < 8; j++) eye_data[j] = (serial.size() > 0) ? serial.pop_front() : 1'b0;
      #(WordPs / 2 - ArrivePs);
      eye_ck250 = 1'b0;
      #(WordPs / 2);
    end
  endtask

  initial begin
    #1;
    if (mode == "train")          train();
    else if (mode == "calibrate") calibrate();
    else                          far_pad();
  end

endmodule

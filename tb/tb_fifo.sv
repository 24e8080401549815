// =============================================================================
// tb_fifo.sv   Receive FIFO across rx_ck250 phases
// =============================================================================

`timescale 1ps/1fs

module tb_fifo;

  string case_name;

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no case name given (+case=NAME)");
  end

  // ===========================================================================
  // Clocks, rising together
  // ===========================================================================

  logic clk   = 1'b0;
  logic ck250 = 1'b0;

  initial begin
    #1000;
    forever begin
      ck250 = 1'b1;
      #2000 ck250 = 1'b0;
      #2000;
    end
  end

  initial begin
    #1000;
    forever begin
      clk = 1'b1;
      #4000 clk = 1'b0;
      #4000;
    end
  end

  // ===========================================================================
  // Receive FIFO across rx_ck250 phases
  // ===========================================================================

  logic        sweep_rst_n = 1'b0;
  logic        sweep_ck    = 1'b0;
  logic [7:0]  sweep_data  = '0;
  logic [15:0] sweep_pair, sweep_word;
  logic        sweep_write, sweep_valid;
  logic        sweep_run   = 1'b0;

  // each side released on its own clock, as in dq_logic
  logic sweep_clk_rst_n, sweep_rx_rst_n;

  dq_reset_sync u_sweep_clk_reset (
    .clk          (clk),
    .rst_n        (sweep_rst_n),
    .domain_rst_n (sweep_clk_rst_n)
  );

  dq_reset_sync u_sweep_rx_reset (
    .clk          (sweep_ck),
    .rst_n        (sweep_rst_n),
    .domain_rst_n (sweep_rx_rst_n)
  );

  dq_gearbox u_sweep_gearbox (
    .clk         (clk),
    .ck250       (ck250),
    .clk_rst_n   (sweep_clk_rst_n),
    .ck250_rst_n (sweep_clk_rst_n),
    .send_word   (16'h0000),
    .send_strobe (16'h0000),
    .send_enable (1'b0),
    .tx_data     (),
    .dqs_data    (),
    .tx_en       (),
    .rx_ck250    (sweep_ck),
    .rx_rst_n    (sweep_rx_rst_n),
    .rx_restart  (1'b0),
    .rx_data     (sweep_data),
    .rx_pair     (sweep_pair),
    .rx_write    (sweep_write)
  );

  dq_rx_fifo u_sweep_fifo (
    .wclk   (sweep_ck),
    .wrst_n (sweep_rx_rst_n),
    .write  (sweep_write),
    .wdata  (sweep_pair),
    .rclk   (clk),
    .rrst_n (sweep_clk_rst_n),
    .rdata  (sweep_word),
    .rvalid (sweep_valid)
  );

  // groups count up and change on the falling edge, as the demux's do
  logic [7:0] sweep_group = '0;

  always @(negedge sweep_ck) begin
    sweep_data  <= sweep_group;
    sweep_group <= sweep_group + 1'b1;
  end

  // Every word must follow its predecessor, and once reading has started a
  // word must arrive on every clock until the writer stops.
  int  sweep_errors = 0;
  int  sweep_words  = 0;
  bit  sweep_started;
  bit  sweep_checking;
  logic [15:0] sweep_last;

  always @(posedge clk) begin
    if (sweep_checking) begin
      if (sweep_valid) begin
        if (sweep_started && sweep_word !== {sweep_last[15:8] + 8'd2, sweep_last[7:0] + 8'd2})
          sweep_errors++;
        else if (sweep_word[15:8] !== sweep_word[7:0] + 8'd1)
          sweep_errors++;
        sweep_last    = sweep_word;
        sweep_started = 1'b1;
        sweep_words++;
      end else if (sweep_started) begin
        sweep_errors++;
      end
    end
  end

  task automatic fifo_phase(int phase_ps, output int errors, output int words);
    int errors_before, words_before;
    errors_before = sweep_errors;
    words_before  = sweep_words;
    sweep_rst_n   = 1'b0;
    sweep_run     = 1'b0;
    sweep_started = 1'b0;
    sweep_group   = '0;
    repeat (4) @(negedge clk);
    sweep_rst_n = 1'b1;
    @(posedge clk);
    #(phase_ps);
    sweep_run = 1'b1;
    repeat (12) @(posedge clk);
    sweep_checking = 1'b1;
    repeat (120) @(posedge clk);
    sweep_checking = 1'b0;
    sweep_run = 1'b0;
    errors = sweep_errors - errors_before;
    words  = sweep_words - words_before;
  endtask

  initial begin
    forever begin
      wait (sweep_run);
      while (sweep_run) begin
        sweep_ck = 1'b1;
        #2000 sweep_ck = 1'b0;
        #2000;
      end
    end
  end

  // ===========================================================================
  // Case
  // ===========================================================================

  initial begin
    int errors_at, words_at, bad_phases, words_all;
    sweep_checking = 1'b0;
    #1;

    bad_phases = 0;
    words_all  = 0;
    for (int phase_ps = 0; phase_ps < 8000; phase_ps += 25) begin
      fifo_phase(phase_ps, errors_at, words_at);
      words_all += words_at;
      if (errors_at != 0 || words_at < 100) begin
        bad_phases++;
        if (bad_phases <= 5)
          $display("  phase %0d ps: %0d errors in %0d words", phase_ps, errors_at, words_at);
      end
    end
    $display("case %s %s phases=320 bad_phases=%0d words=%0d", case_name,
             bad_phases == 0 ? "pass" : "FAIL", bad_phases, words_all);
    $finish;
  end

endmodule

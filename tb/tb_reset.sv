// =============================================================================
// tb_reset.sv   Unknown outputs of dq_logic after reset
// =============================================================================

`timescale 1ns/1ps

module tb_reset;

  logic        clk      = 1'b0;
  logic        ck250    = 1'b0;
  logic        rx_ck250 = 1'b0;
  logic        rst_n    = 1'b1;
  logic [3:0]  reg_addr = '0;

  logic [15:0] reg_rdata, rx_word;
  logic        tx_ready, rx_valid, tx_en, odt_en, dqs_gate, div_reset, cal_clk, cal_swap;
  logic [1:0]  peer_out;
  logic [7:0]  tx_data, dqs_data;
  logic [2:0]  tap_enable;
  logic [5:0]  term_code, delay_code;
  logic [4:0]  vref_code;

  dq_logic u_dut (
    .clk        (clk),
    .ck250      (ck250),
    .rst_n      (rst_n),
    .reg_addr   (reg_addr),
    .reg_wdata  (16'h0000),
    .reg_write  (1'b0),
    .reg_rdata  (reg_rdata),
    .tx_word    (16'h0000),
    .tx_valid   (1'b0),
    .tx_ready   (tx_ready),
    .rx_word    (rx_word),
    .rx_valid   (rx_valid),
    .peer_out   (peer_out),
    .peer_in    (2'b00),
    .tx_data    (tx_data),
    .dqs_data   (dqs_data),
    .tx_en      (tx_en),
    .tap_enable (tap_enable),
    .odt_en     (odt_en),
    .term_code  (term_code),
    .vref_code  (vref_code),
    .delay_code (delay_code),
    .dqs_gate   (dqs_gate),
    .div_reset  (div_reset),
    .cal_clk    (cal_clk),
    .cal_swap   (cal_swap),
    .cal_out    (1'b0),
    .rx_data    (8'h00),
    .rx_ck250   (rx_ck250)
  );

  // ---------------------------------------------------------------------------
  // Clocks
  // ---------------------------------------------------------------------------

  // rx_ck250 stays low through reset and the first clocks after it, as it
  // does until the first burst
  logic rx_run = 1'b0;

  always #2    ck250    = ~ck250;
  always #4    clk      = ~clk;
  always #2.13 rx_ck250 = rx_run & ~rx_ck250;

  // ---------------------------------------------------------------------------
  // Synchroniser release
  // ---------------------------------------------------------------------------

  // Each domain must leave reset on the second edge of its own clock after
  // rst_n rises, and not before.
  int clk_edges      = 0;
  int ck250_edges    = 0;
  int rx_edges       = 0;
  int release_errors = 0;

  always @(posedge clk) begin
    clk_edges   = rst_n ? clk_edges + 1 : 0;
    #0.1 if (u_dut.clk_rst_n !== (clk_edges >= 2)) release_errors++;
  end

  always @(posedge ck250) begin
    ck250_edges = rst_n ? ck250_edges + 1 : 0;
    #0.1 if (u_dut.ck250_rst_n !== (ck250_edges >= 2)) release_errors++;
  end

  always @(posedge rx_ck250) begin
    rx_edges    = rst_n ? rx_edges + 1 : 0;
    #0.1 if (u_dut.rx_rst_n !== (rx_edges >= 2)) release_errors++;
  end

  function automatic bit all_in_reset();
    return u_dut.clk_rst_n === 1'b0 && u_dut.ck250_rst_n === 1'b0 && u_dut.rx_rst_n === 1'b0;
  endfunction

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  localparam int Outputs = 17;

  logic [Outputs-1:0] unknown = '0;

  string names [Outputs] = '{
    "reg_rdata", "tx_ready", "rx_word", "rx_valid", "peer_out", "tx_data", "dqs_data", "tx_en",
    "tap_enable", "odt_en", "term_code", "vref_code", "delay_code", "dqs_gate", "div_reset",
    "cal_clk", "cal_swap"
  };

  task automatic sample();
    logic [Outputs-1:0] now;
    now = {$isunknown(cal_swap), $isunknown(cal_clk),
           $isunknown(div_reset), $isunknown(dqs_gate), $isunknown(delay_code),
           $isunknown(vref_code), $isunknown(term_code), $isunknown(odt_en),
           $isunknown(tap_enable), $isunknown(tx_en), $isunknown(dqs_data), $isunknown(tx_data),
           $isunknown(peer_out), $isunknown(rx_valid), $isunknown(rx_word), $isunknown(tx_ready),
           $isunknown(reg_rdata)};
    unknown = unknown | now;
  endtask

  // Reset is asserted before the first clock edge. Every output is sampled in
  // reset and over the first clocks after it, with every register read back,
  // and rx_ck250 starts halfway through.
  initial begin
    int count;
    #0.5 rst_n = 1'b0;
    #0.5 sample();
    if (!all_in_reset()) release_errors++;
    #20 sample();
    @(negedge clk) rst_n = 1'b1;
    for (int k = 0; k < 64; k++) begin
      @(negedge clk);
      reg_addr = 4'(k);
      rx_run   = (k >= 16);
      sample();
    end

    // the rx_ck250 domain released by its own edges
    if (rx_edges < 2) release_errors++;

    // asserted again between edges, all domains at once
    @(posedge clk) #1 rst_n = 1'b0;
    #0.1 if (!all_in_reset()) release_errors++;
    sample();
    count = 0;
    for (int i = 0; i < Outputs; i++) begin
      if (unknown[i]) begin
        $display("unknown after reset: %s", names[i]);
        count++;
      end
    end
    $display("reset_unknowns = %0d", count);
    if (release_errors != 0) $fatal(1, "reset synchronisers: %0d errors", release_errors);
    $finish;
  end

endmodule

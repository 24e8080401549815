// =============================================================================
// tb_logic.sv   Self-checking logic bench around the lane model
// =============================================================================

`timescale 1ps/1fs

module tb_logic;

  // ===========================================================================
  // Case settings
  // ===========================================================================

  localparam int unsigned TrainLimit = 100000;     // word clocks, the specification's
  localparam int unsigned DrainLimit = 2000;

  // turnaround traffic: words of each burst and the idle clocks after it
  localparam int TurnSize [12] = '{1, 2, 16, 3, 100, 5, 31, 64, 8, 1, 250, 17};
  localparam int TurnIdle [12] = '{1, 2, 3, 4, 5, 7, 9, 13, 21, 40, 100, 300};

  string case_name;
  string expect_end;         // done, cal_timeout or search_timeout
  string traffic;            // none, short or turnaround
  int    reset_delay;
  int    silent_until;       // writer's DQ held low until this training clock
  int    late_edges;         // DQS rising edges the reader's divider misses
  bit    main_only;
  bit    long_pattern;

  initial begin
    if (!$value$plusargs("case=%s", case_name))         $fatal(1, "no case name given (+case=NAME)");
    if (!$value$plusargs("expect=%s", expect_end))      expect_end = "done";
    if (!$value$plusargs("traffic=%s", traffic))        traffic = "short";
    if (!$value$plusargs("reset_delay=%d", reset_delay)) reset_delay = -1;
    if (!$value$plusargs("silent_until=%d", silent_until)) silent_until = 0;
    if (!$value$plusargs("rx_late_edges=%d", late_edges)) late_edges = 0;
    main_only    = $test$plusargs("main_only");
    long_pattern = $test$plusargs("prbs15");
    if (!(expect_end inside {"done", "cal_timeout", "search_timeout"}))
      $fatal(1, "unknown end %s", expect_end);
    if (!(traffic inside {"none", "short", "turnaround"})) $fatal(1, "unknown traffic %s", traffic);
  end

  // ===========================================================================
  // Clocks, rising together
  // ===========================================================================

  logic clk   = 1'b0;
  logic ck250 = 1'b0;
  logic rst_n = 1'b1;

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
  // Lane
  // ===========================================================================

  logic [3:0]  wr_addr  = '0;
  logic [15:0] wr_wdata = '0;
  logic        wr_write = 1'b0;
  logic [15:0] wr_rdata;
  logic [3:0]  rd_addr  = '0;
  logic [15:0] rd_wdata = '0;
  logic        rd_write = 1'b0;
  logic [15:0] rd_rdata;
  logic [15:0] tx_word  = '0;
  logic        tx_valid = 1'b0;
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
    .tx_word  (tx_word),
    .tx_valid (tx_valid),
    .tx_ready (tx_ready),
    .rx_word  (rx_word),
    .rx_valid (rx_valid)
  );

  // ===========================================================================
  // Register bus
  // ===========================================================================

  task automatic write_reg(bit reader, logic [3:0] address, logic [15:0] value);
    @(negedge clk);
    if (reader) begin rd_addr = address; rd_wdata = value; rd_write = 1'b1; end
    else        begin wr_addr = address; wr_wdata = value; wr_write = 1'b1; end
    @(negedge clk);
    rd_write = 1'b0;
    wr_write = 1'b0;
  endtask

  task automatic read_reg(bit reader, logic [3:0] address, output logic [15:0] value);
    @(negedge clk);
    if (reader) rd_addr = address;
    else        wr_addr = address;
    @(negedge clk);
    value = reader ? rd_rdata : wr_rdata;
  endtask

  // ===========================================================================
  // User words, checked in order
  // ===========================================================================

  logic [15:0] sent [$];
  int          words_sent     = 0;
  int          words_received = 0;
  int          word_errors    = 0;

  // every bit of the word moves, and no two neighbours are equal
  function automatic logic [15:0] word_of(int n);
    logic [31:0] mixed;
    mixed = 32'(n) * 32'h9E3779B1;
    return mixed[31:16] ^ 16'(n);
  endfunction

  always @(posedge clk) begin
    if (tx_valid && tx_ready) begin
      sent.push_back(tx_word);
      words_sent++;
    end
    if (rx_valid) begin
      words_received++;
      if (sent.size() == 0) begin
        word_errors++;
        if (word_errors <= 5) $display("  word %0d received but none sent: %h", words_received, rx_word);
      end else begin
        logic [15:0] expected;
        expected = sent.pop_front();
        if (rx_word !== expected) begin
          word_errors++;
          if (word_errors <= 5)
            $display("  word %0d: %h received, %h sent", words_received, rx_word, expected);
        end
      end
    end
  end

  // offer a number of words, then stay idle
  task automatic offer(int count, int idle);
    int taken;
    taken = 0;
    while (taken < count) begin
      @(negedge clk);
      tx_valid = 1'b1;
      tx_word  = word_of(words_sent);
      @(posedge clk);
      if (tx_ready) taken++;
    end
    @(negedge clk);
    tx_valid = 1'b0;
    repeat (idle) @(negedge clk);
  endtask

  // ===========================================================================
  // Silent sender
  // ===========================================================================

  // The writer's DQ streams are held low while its strobe runs, as a sender
  // idling low would leave them.
  int train_clock = 0;

  always @(posedge clk) train_clock <= train_clock + 1;

  initial begin
    #1;
    if (silent_until != 0) begin
      force u_lane.w_tx_data = 8'h00;
      if (silent_until > 0) begin
        wait (train_clock >= silent_until);
        release u_lane.w_tx_data;
      end
    end
  end

  // ===========================================================================
  // Receiver starting late
  // ===========================================================================

  // The reader's gate is held closed over the first DQS edges of every burst
  // and opened while DQS is low, so its divider starts that many rx_ck cycles
  // late. Four edges make one rx_ck250 cycle.
  initial begin
    #1;
    if (late_edges > 0) begin
      forever begin
        @(posedge u_lane.u_read.dqs_gate);
        force u_lane.r_dqs_gate = 1'b0;
        repeat (late_edges) @(posedge u_lane.u_model.dqs_high);
        @(negedge u_lane.u_model.dqs_high);
        release u_lane.r_dqs_gate;
      end
    end
  end

  // ===========================================================================
  // Case
  // ===========================================================================

  logic [15:0] status, clocks_low, clocks_high, term, vref, delay, errors;
  int          clocks;
  bit          pass;
  string       why;

  initial begin
    #1;

    // reset, then both slices programmed and started once their word clock
    // domains have left reset on the second edge
    #2500 rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    if (reset_delay >= 0) write_reg(1, 4'd3, 16'(reset_delay));
    write_reg(0, 4'd0, {12'd0, 1'b0, long_pattern, main_only, 1'b1});
    write_reg(1, 4'd0, {12'd0, 1'b1, long_pattern, 1'b0, 1'b1});
    train_clock = 0;

    // status polled on the bus until training ends
    rd_addr = 4'd4;
    while (!(rd_rdata[0] || rd_rdata[3:1] != 3'b000) && train_clock < TrainLimit) @(negedge clk);
    read_reg(1, 4'd4, status);
    read_reg(1, 4'd6, clocks_low);
    read_reg(1, 4'd7, clocks_high);
    read_reg(1, 4'd1, term);
    read_reg(1, 4'd2, vref);
    read_reg(1, 4'd3, delay);
    clocks = int'({clocks_high[3:0], clocks_low});

    pass = 1'b1;
    why  = "";
    if (status[3:0] == 4'b0000) begin
      pass = 1'b0;
      why  = "training did not end";
    end else if (expect_end == "done" && status[3:0] != 4'b0001) begin
      pass = 1'b0;
      why  = "training did not end done";
    end else if (expect_end == "cal_timeout" && status[3:0] != 4'b0010) begin
      pass = 1'b0;
      why  = "no calibration time-out alone";
    end else if (expect_end == "search_timeout" && status[3:0] != 4'b0100) begin
      pass = 1'b0;
      why  = "no search time-out alone";
    end else if (clocks > TrainLimit) begin
      pass = 1'b0;
      why  = "over the training limit";
    end

    // user words through both gearboxes and the FIFO
    if (pass && expect_end == "done" && traffic != "none") begin
      if (traffic == "short") begin
        offer(64, 40);
        offer(7, 0);
        offer(200, 0);
      end else begin
        // read, the sender's driver off for a while, read again
        foreach (TurnIdle[k]) offer(TurnSize[k], TurnIdle[k]);
      end
      for (int k = 0; k < DrainLimit && words_received < words_sent; k++) @(negedge clk);
      repeat (40) @(negedge clk);
      if (word_errors != 0 || words_received != words_sent) begin
        pass = 1'b0;
        why  = "user words lost or wrong";
      end
    end
    read_reg(1, 4'd5, errors);

    $write("case %s %s train_clocks=%0d status=%0d term=%0d vref=%0d delay=%0d prbs_errors=%0d",
           case_name, pass ? "pass" : "FAIL", clocks, status, term, vref, delay, errors);
    $display(" sent=%0d received=%0d word_errors=%0d %s", words_sent, words_received, word_errors, why);
    $finish;
  end

endmodule

// =============================================================================
// tb_logic.sv   Self-checking logic bench around the lane model
// =============================================================================

`timescale 1ps/1fs

module tb_logic;

  import dq_model_pkg::*;

  // ===========================================================================
  // Case settings
  // ===========================================================================

  localparam int unsigned TrainLimit = 100000;     // word clocks, the specification's
  localparam int unsigned DrainLimit = 2000;
  localparam int unsigned CalLimit   = 2000;       // word clocks of a calibration alone
  localparam int unsigned SkipAfter  = 64;         // search clocks before a skip to alignment

  // sweep of the delay codes under the PRBS check: clocks a code
  localparam int unsigned SweepSettle = 4;
  localparam int unsigned SweepCount  = 24;
  localparam int unsigned CheckWarmUp = 80;

  // turnaround traffic: words of each burst and the idle clocks after it
  localparam int TurnSize [12] = '{1, 2, 16, 3, 100, 5, 31, 64, 8, 1, 250, 17};
  localparam int TurnIdle [12] = '{1, 2, 3, 4, 5, 7, 9, 13, 21, 40, 100, 300};

  string case_name;
  string expect_end;         // done, cal_timeout, search_timeout, align_timeout or calibrated
  string traffic;            // none, short or turnaround
  int    reset_delay;
  int    silent_until;       // writer's DQ held low until this training clock
  int    late_edges;         // DQS rising edges the reader's divider misses
  bit    main_only;
  bit    long_pattern;
  bit    sweep;              // delay codes swept under the PRBS check after training
  bit    registers;          // refused writes during training, PRBS counts after it
  bit    silent_align;       // writer silent from the start of alignment
  int    trained_vref;       // codes of an earlier training, taken instead of a search
  int    trained_delay;
  real   cal_extra_mv;       // added to the calibration comparator's offset
  string cal_only_params;    // termination tables for a calibration alone at the end

  initial begin
    if (!$value$plusargs("case=%s", case_name))         $fatal(1, "no case name given (+case=NAME)");
    if (!$value$plusargs("expect=%s", expect_end))      expect_end = "done";
    if (!$value$plusargs("traffic=%s", traffic))        traffic = "short";
    if (!$value$plusargs("reset_delay=%d", reset_delay)) reset_delay = -1;
    if (!$value$plusargs("silent_until=%d", silent_until)) silent_until = 0;
    if (!$value$plusargs("rx_late_edges=%d", late_edges)) late_edges = 0;
    if (!$value$plusargs("cal_extra_mv=%f", cal_extra_mv)) cal_extra_mv = 0.0;
    if (!$value$plusargs("trained_vref=%d", trained_vref)) trained_vref = -1;
    if (!$value$plusargs("trained_delay=%d", trained_delay)) trained_delay = -1;
    if ((trained_vref < 0) != (trained_delay < 0)) $fatal(1, "+trained_vref and +trained_delay go together");
    if (!$value$plusargs("cal_only_params=%s", cal_only_params)) cal_only_params = "";
    main_only    = $test$plusargs("main_only");
    long_pattern = $test$plusargs("prbs15");
    sweep        = $test$plusargs("sweep");
    registers    = $test$plusargs("registers");
    silent_align = $test$plusargs("silent_align");
    if (!(expect_end inside {"done", "cal_timeout", "search_timeout", "align_timeout", "calibrated"}))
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

  // One process serves every transfer, so that each caller waits once.
  bit          bus_busy = 1'b0;
  bit          bus_reader, bus_write;
  logic [3:0]  bus_address;
  logic [15:0] bus_value;

  initial begin
    forever begin
      wait (bus_busy);
      @(negedge clk);
      if (bus_reader) begin
        rd_addr = bus_address;
        if (bus_write) begin rd_wdata = bus_value; rd_write = 1'b1; end
      end else begin
        wr_addr = bus_address;
        if (bus_write) begin wr_wdata = bus_value; wr_write = 1'b1; end
      end
      @(negedge clk);
      rd_write  = 1'b0;
      wr_write  = 1'b0;
      bus_value = bus_reader ? rd_rdata : wr_rdata;
      bus_busy  = 1'b0;
    end
  end

  task automatic write_reg(bit reader, logic [3:0] address, logic [15:0] value);
    {bus_reader, bus_write, bus_address, bus_value} = {reader, 1'b1, address, value};
    bus_busy = 1'b1;
    wait (!bus_busy);
  endtask

  task automatic read_reg(bit reader, logic [3:0] address, output logic [15:0] value);
    {bus_reader, bus_write, bus_address} = {reader, 1'b0, address};
    bus_busy = 1'b1;
    wait (!bus_busy);
    value = bus_value;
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
  // Writer silent during alignment
  // ===========================================================================

  // The reader's requests no longer reach the writer, so no alignment burst
  // ever arrives.
  initial begin
    #1;
    if (silent_align) begin
      wait (u_lane.u_read.phase == 2'd3);
      force u_lane.read_to_write = 2'b00;
    end
  end

  // ===========================================================================
  // Search skipped
  // ===========================================================================

  // Cases about alignment and bursts take the codes of an earlier training at
  // their corner. Once the search's first burst has warmed up, the reader is
  // set to those codes and moved on to alignment (state 5, AlignOpen), which
  // saves the search's 41,000 clocks and leaves every later step as training
  // would. A burst of one or two clocks ahead of alignment, which no training
  // makes, left slip 4 unaligned.
  initial begin
    #1;
    if (trained_vref >= 0) begin
      wait (u_lane.u_read.phase == 2'd2);
      repeat (SkipAfter) @(negedge clk);
      force u_lane.u_read.u_train.vref_code  = 5'(trained_vref);
      force u_lane.u_read.u_train.delay_code = 6'(trained_delay);
      /* verilator lint_off ENUMVALUE */
      force u_lane.u_read.u_train.state      = 4'd5;
      /* verilator lint_on ENUMVALUE */
      @(negedge clk);
      release u_lane.u_read.u_train.vref_code;
      release u_lane.u_read.u_train.delay_code;
      release u_lane.u_read.u_train.state;
    end
  end

  // ===========================================================================
  // Case state
  // ===========================================================================

  // Each step of a case is a task called once, because Verilator inlines a
  // task at every call and a long process slows its compiler.
  logic [15:0] status, term, vref, delay, flags, errors;
  int          clocks;
  bit          pass;
  string       why;

  function automatic void check_result(string name, bit good, string figures, string failure);
    $display("case %s %s %s%s", name, good ? "pass" : "FAIL", figures, good ? "" : {" ", failure});
  endfunction

  function automatic logic [15:0] control_word(bit check, bit calibrate);
    return {10'd0, calibrate, check, 1'b1, long_pattern, 1'b0, 1'b0};
  endfunction

  // the PRBS check on or off, with its burst warmed up or drained
  task automatic set_check(bit on);
    write_reg(1, 4'd0, control_word(on, 0));
    repeat (on ? CheckWarmUp : 40) @(negedge clk);
  endtask

  // ===========================================================================
  // Writes refused during training
  // ===========================================================================

  // A write to control that would start the slice as a writer must leave
  // training running and the register as it was. During the search, code
  // writes must leave the termination still and the delay within the one
  // step of the scan.
  localparam string RefusedName [4] = '{"", "refused_calibration", "refused_search", "refused_alignment"};

  bit refused_seen [4];

  task automatic refuse_writes(int refuse_phase);
    logic [15:0] kept, seen, status_now, old_value, new_value;
    int          moved;
    read_reg(1, 4'd0, kept);
    write_reg(1, 4'd0, 16'h0001);
    read_reg(1, 4'd0, seen);
    read_reg(1, 4'd4, status_now);
    check_result(RefusedName[refuse_phase],
                 seen == kept && status_now[6] && status_now[5:4] == 2'(refuse_phase),
                 $sformatf("control=%0d status=%0d", seen, status_now), "control write taken during training");
    if (refuse_phase == 2) begin
      for (int address = 1; address <= 3; address += 2) begin
        read_reg(1, 4'(address), old_value);
        write_reg(1, 4'(address), old_value ^ 16'd32);
        read_reg(1, 4'(address), new_value);
        if (address == 1) kept = new_value ^ old_value;
        else              moved = int'(new_value) - int'(old_value);
      end
      read_reg(1, 4'd4, status_now);
      check_result("refused_codes", kept == 16'd0 && moved >= -1 && moved <= 1 && status_now[6] &&
                   status_now[5:4] == 2'd2,
                   $sformatf("term_moved=%0d delay_moved=%0d status=%0d", kept, moved, status_now),
                   "code write taken during the search");
    end
    rd_addr = 4'd4;
  endtask

  // ===========================================================================
  // Training
  // ===========================================================================

  localparam logic [3:0] ReportAddress [7] = '{4'd4, 4'd6, 4'd7, 4'd1, 4'd2, 4'd3, 4'd8};

  task automatic train();
    logic [15:0] report [7];

    // status polled on the bus until training ends
    rd_addr = 4'd4;
    while (!(rd_rdata[0] || rd_rdata[3:1] != 3'b000) && train_clock < TrainLimit) begin
      @(negedge clk);
      if (registers && rd_rdata[5:4] != 2'd0 && !refused_seen[rd_rdata[5:4]]) begin
        refused_seen[rd_rdata[5:4]] = 1'b1;
        refuse_writes(int'(rd_rdata[5:4]));
      end
    end
    foreach (report[k]) read_reg(1, ReportAddress[k], report[k]);
    status = report[0];
    clocks = int'({report[2][3:0], report[1]});
    term   = report[3];
    vref   = report[4];
    delay  = report[5];
    flags  = report[6];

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
    end else if (expect_end == "align_timeout" && status[3:0] != 4'b1000) begin
      pass = 1'b0;
      why  = "no alignment time-out alone";
    end else if (clocks > TrainLimit) begin
      pass = 1'b0;
      why  = "over the training limit";
    end
  endtask

  // ===========================================================================
  // Delay codes swept under the PRBS check
  // ===========================================================================

  // Each code is forced while the check runs, settles, and has its wrong bits
  // counted afresh. The sweep starts from code 0 with the check off, so that
  // every later step moves the strobe by one code.
  task automatic sweep_codes();
    logic [15:0] errors_at [64];
    string       text;
    write_reg(1, 4'd3, 16'd0);
    set_check(1);
    for (int code = 0; code < 64; code++) begin
      if (code > 0) write_reg(1, 4'd3, 16'(code));
      repeat (SweepSettle) @(negedge clk);
      write_reg(1, 4'd5, 16'h0000);
      repeat (SweepCount) @(negedge clk);
      read_reg(1, 4'd5, errors_at[code]);
    end
    set_check(0);
    write_reg(1, 4'd3, delay);
    text = "";
    foreach (errors_at[code]) text = {text, $sformatf(" %0d", errors_at[code])};
    $display("sweep %s%s", case_name, text);
  endtask

  // ===========================================================================
  // Wrong bits counted by the PRBS check at the trained codes
  // ===========================================================================

  // Bit k goes wrong on stream k mod 8, four receive words apart, so no
  // stream sees two within 32 of its bits. The count is read twice, and the
  // last is cleared by a write to its address.
  localparam int    Flips [4]     = '{0, 1, 5, 100};
  localparam string FlipsName [4] = '{"prbs_none", "prbs_1", "prbs_5", "prbs_100"};

  task automatic count_errors();
    logic [15:0] first, second, cleared;
    set_check(1);
    foreach (Flips[n]) begin
      write_reg(1, 4'd5, 16'h0000);
      repeat (16) @(negedge clk);
      if (Flips[n] == 0) repeat (200) @(negedge clk);
      for (int k = 0; k < Flips[n]; k++) begin
        @(negedge u_lane.r_rx_ck250);
        #100;
        u_lane.rx_flip = 8'(1 << (k % 8));
        @(posedge u_lane.r_rx_ck250);
        #100;
        u_lane.rx_flip = '0;
        repeat (3) @(negedge u_lane.r_rx_ck250);
      end
      repeat (20) @(negedge clk);
      read_reg(1, 4'd5, first);
      read_reg(1, 4'd5, second);
      check_result(FlipsName[n], first == 16'(Flips[n]) && second == first,
                   $sformatf("errors=%0d again=%0d", first, second),
                   $sformatf("%0d wrong bits counted as %0d and %0d", Flips[n], first, second));
    end
    write_reg(1, 4'd5, 16'h0000);
    repeat (4) @(negedge clk);
    read_reg(1, 4'd5, cleared);
    check_result("errors_cleared", cleared == 16'd0, $sformatf("errors=%0d", cleared),
                 "the count survived a write to its address");
    set_check(0);
  endtask

  // ===========================================================================
  // User words through both gearboxes and the FIFO
  // ===========================================================================

  task automatic user_words();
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
  endtask

  // ===========================================================================
  // Calibration alone
  // ===========================================================================

  // The termination and replica tables of another parameter set replace the
  // model's, as a change of temperature would move them.
  task automatic calibrate_again();
    dq_params    other;
    logic [15:0] old_term, term_now, status_now, flags_now;
    int          waited;
    bit          seen_running;
    other = new(cal_only_params);
    u_lane.u_model.params.term_ohm = other.term_ohm;
    u_lane.u_model.params.rep_ohm  = other.rep_ohm;

    read_reg(1, 4'd1, old_term);
    write_reg(1, 4'd0, control_word(0, 1));
    rd_addr = 4'd4;
    seen_running = 1'b0;
    for (waited = 0; waited < CalLimit; waited++) begin
      @(negedge clk);
      if (rd_rdata[5:4] == 2'd1) seen_running = 1'b1;
      else if (seen_running) break;
    end
    read_reg(1, 4'd4, status_now);
    read_reg(1, 4'd1, term_now);
    read_reg(1, 4'd8, flags_now);
    check_result({"cal_only_", other.corner}, seen_running && waited < CalLimit && status_now[1] == 1'b0 &&
                 status_now[0] == 1'b1 && status_now[5:4] == 2'd0,
                 $sformatf("cal_clocks=%0d status=%0d old=%0d term=%0d clamped=%0d",
                           waited, status_now, old_term, term_now, flags_now[0]),
                 seen_running ? "calibration alone ended with a time-out or not done" :
                                "calibration alone never ran");
  endtask

  // ===========================================================================
  // Calibration at the start of training
  // ===========================================================================

  // The case ends when the reader leaves its first phase or reports a
  // time-out.
  task automatic calibration_end();
    logic [15:0] status_now, term_now, flags_now;
    int          waited;
    rd_addr = 4'd4;
    for (waited = 0; waited < CalLimit; waited++) begin
      @(negedge clk);
      if (rd_rdata[5:4] == 2'd2 || rd_rdata[3:0] != 4'b0000) break;
    end
    read_reg(1, 4'd4, status_now);
    read_reg(1, 4'd1, term_now);
    read_reg(1, 4'd8, flags_now);
    check_result(case_name, waited < CalLimit && status_now[1] == 1'b0 && status_now[5:4] == 2'd2,
                 $sformatf("cal_clocks=%0d status=%0d term=%0d clamped=%0d",
                           waited, status_now, term_now, flags_now[0]),
                 waited < CalLimit ? "calibration time-out" : "calibration did not end");
  endtask

  // ===========================================================================
  // Case
  // ===========================================================================

  initial begin
    #1;
    if (cal_extra_mv != 0.0)
      u_lane.u_model.params.cal_offset_mv = u_lane.u_model.params.cal_offset_mv + cal_extra_mv;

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
    if (expect_end == "calibrated") begin
      calibration_end();
      $finish;
    end

    train();
    if (pass && expect_end == "done") begin
      if (sweep)     sweep_codes();
      if (registers) count_errors();
      if (traffic != "none") user_words();
      if (pass && cal_only_params != "") calibrate_again();
    end
    read_reg(1, 4'd5, errors);
    $write("case %s %s train_clocks=%0d status=%0d term=%0d clamped=%0d vref=%0d delay=%0d prbs_errors=%0d",
           case_name, pass ? "pass" : "FAIL", clocks, status, term, flags[0], vref, delay, errors);
    $display(" sent=%0d received=%0d word_errors=%0d %s", words_sent, words_received, word_errors, why);
    $finish;
  end

endmodule

// =============================================================================
// dq_train.sv   Training sequencer and read bursts
// =============================================================================

module dq_train (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cal_start,
  input  logic        role_read,
  input  logic        check_enable,
  input  logic        errors_clear,

  // forced codes
  input  logic        force_term,
  input  logic        force_vref,
  input  logic        force_delay,
  input  logic [5:0]  force_value,

  // calibration comparator
  input  logic        cal_decision,
  output logic        cal_clk,
  output logic        cal_swap,

  // codes
  output logic [5:0]  term_code,
  output logic [4:0]  vref_code,
  output logic [5:0]  delay_code,

  // bursts from the peer
  output logic [1:0]  request,
  output logic        dqs_gate,
  output logic        div_reset,
  input  logic [15:0] raw_word,
  input  logic        raw_valid,

  // stream checkers
  output logic        prbs_restart,
  output logic        prbs_check,
  output logic        prbs_count,
  input  logic        prbs_pass,

  // words offered by the peer, and the peer's mark of each slot sent
  input  logic        peer_offer,
  input  logic        peer_slot_valid,
  output logic [15:0] rx_word,
  output logic        rx_valid,

  // status
  output logic        busy,
  output logic        done,
  output logic        cal_timeout,
  output logic        cal_clamped,
  output logic        search_timeout,
  output logic        align_timeout,
  output logic [1:0]  phase,
  output logic [19:0] clocks
);

  // ===========================================================================
  // Constants
  // ===========================================================================

  localparam logic [1:0]  RequestIdle  = 2'd0;
  localparam logic [1:0]  RequestPrbs  = 2'd1;
  localparam logic [1:0]  RequestAlign = 2'd2;
  localparam logic [1:0]  RequestData  = 2'd3;

  // alignment word, unequal to each of its rotations
  localparam logic [15:0] AlignWord    = 16'h358E;

  // Times in clocks from the first and the last request of a burst, for the
  // peer's four words of DQS held low before the preamble and four after the
  // postamble, about two clocks late at this pad.
  localparam int unsigned GateOpenAt   = 5;
  localparam int unsigned GateCloseAt  = 12;
  localparam int unsigned DrainAt      = 24;

  localparam int unsigned SettleSteps  = 16;     // calibration step
  localparam int unsigned CalLimit     = 4096;
  localparam int unsigned PointSettle  = 4;
  localparam int unsigned PointCheck   = 16;
  localparam int unsigned WarmUp       = 48;
  localparam int unsigned AlignLimit   = 1024;
  localparam int unsigned AlignSkip    = 4;      // burst head before the first try
  localparam int unsigned FrameLimit   = 8;
  localparam int unsigned WaitLimit    = 256;    // any wait for a burst to open or close
  localparam int unsigned DrainLimit   = 64;     // burst drain with words still arriving

  // Two edges of one kind lie a UI apart. The line spans 1.1 to 2 UI, so a
  // distance outside these bounds is noise and not a period.
  localparam int unsigned PeriodMin    = 30;
  localparam int unsigned PeriodMax    = 60;
  localparam int unsigned EdgeRun      = 2;      // shortest run that bounds a period
  localparam int unsigned JoinSlack    = 2;      // codes the twin ends may disagree by

  // ===========================================================================
  // Burst control
  // ===========================================================================

  typedef enum logic [2:0] {
    BurstIdle, BurstRun, BurstClose, BurstDrain
  } burst_state_t;

  burst_state_t burst_state;
  logic         burst_want;
  logic [1:0]   burst_code;
  logic [7:0]   since_open, since_close;
  logic [3:0]   quiet;
  logic         burst_idle;

  assign burst_idle = (burst_state == BurstIdle);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      burst_state <= BurstIdle;
      request     <= RequestIdle;
      since_open  <= '0;
      since_close <= '0;
      quiet       <= '0;
      dqs_gate    <= 1'b0;
      div_reset   <= 1'b1;
    end else begin
      if (since_open != '1)  since_open  <= since_open + 1'b1;
      if (since_close != '1) since_close <= since_close + 1'b1;
      quiet <= raw_valid ? '0 : ((quiet != '1) ? quiet + 1'b1 : quiet);

      // gate and divider reset
      if (burst_state != BurstIdle && since_open == 8'(GateOpenAt - 1)) begin
        dqs_gate  <= 1'b1;
        div_reset <= 1'b0;
      end
      if (burst_state == BurstClose && since_close == 8'(GateCloseAt - 1)) begin
        dqs_gate  <= 1'b0;
        div_reset <= 1'b1;
      end

      case (burst_state)
        BurstIdle: if (burst_want && role_read) begin
          burst_state <= BurstRun;
          request     <= burst_code;
          since_open  <= '0;
        end
        BurstRun: if (!burst_want) begin
          burst_state <= BurstClose;
          request     <= RequestIdle;
          since_close <= '0;
        end
        BurstClose: if (since_close >= 8'(DrainAt)) burst_state <= BurstDrain;
        default:    if (quiet >= 4'd4 || since_close >= 8'(DrainLimit)) burst_state <= BurstIdle;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Received words of a burst, aligned
  // ---------------------------------------------------------------------------

  logic [3:0]  offset;
  logic [15:0] raw_last;
  logic [15:0] raw_count;
  logic [31:0] raw_both;
  logic [15:0] aligned;
  logic        aligned_valid;
  logic [15:0] aligned_index;

  assign raw_both      = {raw_word, raw_last};
  assign aligned       = raw_both[{1'b0, offset} +: 16];
  assign aligned_valid = raw_valid && raw_count != '0;
  assign aligned_index = raw_count - 1'b1;

  // The alignment word is matched at every offset and registered with the
  // word's valid and index, so the sequencer decides a clock later but
  // without the barrel shift in its path.
  logic [15:0] match_seen;
  logic        seen_valid;
  logic [15:0] seen_index;
  logic        seen_match;

  assign seen_match = match_seen[offset];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      match_seen <= '0;
      seen_valid <= 1'b0;
      seen_index <= '0;
    end else begin
      for (int k = 0; k < 16; k++) match_seen[k] <= raw_both[k +: 16] == AlignWord;
      seen_valid <= aligned_valid;
      seen_index <= aligned_index;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      raw_last  <= '0;
      raw_count <= '0;
    end else if (burst_idle) begin
      raw_count <= '0;
    end else if (raw_valid) begin
      raw_last <= raw_word;
      if (raw_count != '1) raw_count <= raw_count + 1'b1;
    end
  end

  // ===========================================================================
  // Sequencer
  // ===========================================================================

  typedef enum logic [3:0] {
    TrainIdle, TrainCal, SearchOpen, SearchPoint, SearchClose,
    AlignOpen, AlignScan, AlignClose, FrameOpen, FrameScan, FrameClose, TrainDone,
    CheckOpen, CheckRun, CheckClose
  } train_state_t;

  train_state_t state, state_last;
  logic [12:0]  phase_clocks;
  logic [8:0]   wait_clocks;
  logic         wait_over;
  logic         finished;

  // calibration
  logic         cal_only;           // a calibration alone, between bursts
  logic         cal_return;         // trained before it, so back to TrainDone
  logic [5:0]   cal_saved;
  logic         cal_second;         // second pass, cal_swap high
  logic [2:0]   cal_probe;          // 0: code 0, 1: code 63, 2 to 7: bits 5 to 0
  logic [4:0]   cal_step;
  logic         cal_first_decision;
  logic         cal_ran_out;        // a pass saw no flip within the trim
  logic [5:0]   cal_code;
  logic [7:0]   cal_flip_sum;
  logic [5:0]   cal_trial;
  logic [5:0]   cal_kept;
  logic         cal_probed, cal_no_flip, cal_pass_end;
  logic [6:0]   cal_flip;
  logic [7:0]   cal_mean_sum;
  logic [5:0]   cal_mean;

  // search
  logic [4:0]   step;
  logic [4:0]   words;
  logic         rising;
  logic [6:0]   run_length, row_length, best_length;
  logic [5:0]   run_start, row_low, row_high, best_low, best_high;
  logic         in_column;
  logic         column_found;
  logic [4:0]   column_low, column_high;
  logic [5:0]   centre_delay;

  // runs bounded by edges, the period and the runs at the ends of a row
  logic [6:0]   fail_length, last_pass, last_fail, start_length;
  logic         pass_bounded, fail_bounded;
  logic [5:0]   period;
  logic         period_known;
  logic [6:0]   closed_length;
  logic [5:0]   closed_low, closed_high;
  logic         row_done, row_done_rising;
  logic [6:0]   row_done_start, row_done_end;
  logic [6:0]   join_zero, join_top;
  logic [7:0]   join_sum;

  // alignment
  logic [2:0]   tries;
  logic         try_good;
  logic [15:0]  frame_start;

  // PRBS check at the trained codes
  logic         warming;
  logic         restart_pulse;

  // marks of the data slots, first in first out
  logic [7:0]   data_line;
  logic [31:0]  marks;
  logic [4:0]   mark_in, mark_out;
  logic         mark_ready;
  logic         data_word;

  // ---------------------------------------------------------------------------
  // Marks of the data slots
  // ---------------------------------------------------------------------------

  // The peer marks a data slot one clock after it sends it, which this slice
  // registers, so the mark of a request on clock t arrives on clock t + 8.
  assign mark_ready = (mark_in != mark_out);
  // raw_count > frame_start is aligned_index >= frame_start without the
  // decrement, which the slow corner cannot afford ahead of rx_word.
  assign data_word  = raw_valid && raw_count > frame_start;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data_line <= '0;
      marks     <= '0;
      mark_in   <= '0;
      mark_out  <= '0;
    end else begin
      data_line <= {data_line[6:0], request == RequestData};
      if (burst_idle) begin
        mark_in  <= '0;
        mark_out <= '0;
      end else begin
        if (data_line[7]) begin
          marks[mark_in] <= peer_slot_valid;
          mark_in        <= mark_in + 1'b1;
        end
        if (data_word && mark_ready) mark_out <= mark_out + 1'b1;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Waits
  // ---------------------------------------------------------------------------

  // Every state that waits for a burst to open or close counts from its entry
  // and is never cleared while it waits.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_last  <= TrainIdle;
      wait_clocks <= '0;
    end else begin
      state_last <= state;
      if (state != state_last)  wait_clocks <= '0;
      else if (wait_clocks != '1) wait_clocks <= wait_clocks + 1'b1;
    end
  end

  // the count of the previous state still shows on the first clock of a new one
  assign wait_over = state == state_last && wait_clocks >= 9'(WaitLimit);

  // ---------------------------------------------------------------------------
  // Point bookkeeping
  // ---------------------------------------------------------------------------

  logic         point_pass, point_first, point_enter, point_leave, previous_pass;
  logic [6:0]   point_length;
  logic [5:0]   point_low, point_high, point_start;
  logic         point_longer;
  logic         row_end;
  logic [6:0]   row_length_next;
  logic [5:0]   row_low_next, row_high_next;
  logic [5:0]   closed_low_next, closed_high_next;

  // The runs and codes hold still through a point, so their compares and the
  // period candidates are registered while it settles, to keep them off the
  // path from the checkers.
  logic         beats_row, beats_best, row_beats_best, start_below, beats_closed;
  logic [7:0]   enter_period, leave_period;
  logic         enter_valid, leave_valid;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      beats_row      <= 1'b0;
      beats_best     <= 1'b0;
      row_beats_best <= 1'b0;
      start_below    <= 1'b0;
      beats_closed   <= 1'b0;
      enter_valid    <= 1'b0;
      leave_valid    <= 1'b0;
    end else begin
      beats_row      <= run_length + 1'b1 > row_length;
      beats_best     <= run_length + 1'b1 > best_length;
      row_beats_best <= row_length > best_length;
      start_below    <= run_length != '0 && run_start < delay_code;
      beats_closed   <= run_length > closed_length;
      enter_valid    <= fail_bounded && last_pass >= 7'(EdgeRun) && fail_length >= 7'(EdgeRun) &&
                        enter_period >= 8'(PeriodMin) && enter_period <= 8'(PeriodMax);
      leave_valid    <= pass_bounded && last_fail >= 7'(EdgeRun) && run_length >= 7'(EdgeRun) &&
                        leave_period >= 8'(PeriodMin) && leave_period <= 8'(PeriodMax);
    end
  end

  assign enter_period = 8'(last_pass) + 8'(fail_length);
  assign leave_period = 8'(run_length) + 8'(last_fail);

  always_comb begin
    point_pass    = prbs_pass && words == 5'(PointCheck);
    previous_pass = run_length != '0;
    point_first   = rising ? (delay_code == 6'd0) : (delay_code == 6'd63);
    point_enter   = point_pass && !point_first && !previous_pass;
    point_leave   = !point_pass && !point_first && previous_pass;
    point_start   = (run_length == '0) ? delay_code : run_start;
    point_length  = point_pass ? run_length + 1'b1 : '0;
    point_low     = start_below ? point_start : delay_code;
    point_high    = start_below ? delay_code : point_start;
    point_longer  = point_pass && beats_row;

    row_length_next = point_longer ? point_length : row_length;
    row_low_next    = point_longer ? point_low    : row_low;
    row_high_next   = point_longer ? point_high   : row_high;
    row_end         = rising ? (delay_code == 6'd63) : (delay_code == 6'd0);

    closed_low_next  = rising ? run_start : delay_code + 1'b1;
    closed_high_next = rising ? delay_code - 1'b1 : run_start;
  end

  // ---------------------------------------------------------------------------
  // Eye across the ends of the delay range
  // ---------------------------------------------------------------------------

  // A run that touches code 0 or 63 is open. The row whose two end runs are
  // longest together is joined across one UI, from the end run at code 63 to
  // the twin of the end run at code 0, when both ends cover the codes that lie
  // beyond one UI, so that the two pieces are one eye and not two bits.
  logic [6:0]   join_overlap, join_centre_raw;
  logic [7:0]   join_length;
  logic         join_valid, join_longer, use_closed;
  logic [5:0]   join_centre, closed_centre, any_centre;

  // The same phase one UI earlier is trained where the line reaches it,
  // because every code of delay adds the line's supply-induced delay and
  // jitter to the sample.
  logic [5:0]   early_delay;

  // With both pieces past the overlap the joined run is never empty, and a sum
  // of at most 62 codes leaves at least two failing codes in the UI. The join
  // is judged a clock ahead of the choice, whose inputs hold still for the
  // clocks that the last burst takes to close.
  assign join_overlap = 7'd64 - 7'(period);
  assign join_length  = 8'(period) + join_sum - 8'd64;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      join_valid      <= 1'b0;
      join_longer     <= 1'b0;
      join_centre_raw <= '0;
      centre_delay    <= '0;
      early_delay     <= '0;
    end else begin
      join_valid      <= period_known && join_sum != '0 && join_sum <= 8'd62 &&
                         join_zero + 7'(JoinSlack) >= join_overlap &&
                         join_top + 7'(JoinSlack) >= join_overlap;
      join_longer     <= join_length > 8'(closed_length);
      join_centre_raw <= 7'((8'd64 - 8'(join_top) + 8'(period) + 8'(join_zero)) >> 1);
      centre_delay    <= (join_valid && join_longer) ? join_centre : use_closed ? closed_centre : any_centre;
      early_delay     <= (period_known && centre_delay >= period) ? centre_delay - period : centre_delay;
    end
  end

  assign use_closed = period_known && closed_length != '0;

  // A run of an even number of codes has two centre codes. The later one is
  // taken, which lay nearer the centre of the passing phases over the logic
  // bench's corners and strobe shifts.
  assign join_centre   = (join_centre_raw > 7'd63) ? 6'(join_centre_raw - 7'(period)) : join_centre_raw[5:0];
  assign closed_centre = 6'((7'(closed_low) + 7'(closed_high) + 7'd1) >> 1);
  assign any_centre    = 6'((7'(best_low) + 7'(best_high) + 7'd1) >> 1);

  // ---------------------------------------------------------------------------
  // Calibration decisions
  // ---------------------------------------------------------------------------

  // A pass whose decision at code 63 equals that at code 0 has its flip
  // beyond the trim. The node falls as the code rises, so the decision at code
  // 0 tells which end: the flip is clamped there and the mean still taken.
  assign cal_trial    = cal_code | (6'd32 >> (cal_probe - 3'd2));
  assign cal_kept     = (cal_decision == cal_first_decision) ? cal_trial : cal_code;
  assign cal_probed   = cal_step == 5'(SettleSteps + 5);
  assign cal_no_flip  = cal_probe == 3'd1 && cal_decision == cal_first_decision;
  assign cal_pass_end = cal_probed && (cal_no_flip || cal_probe == 3'd7);
  assign cal_flip     = cal_no_flip ? ((cal_first_decision ^ cal_swap) ? 7'd64 : 7'd0)
                                    : 7'(cal_kept) + 7'd1;
  assign cal_mean_sum = (cal_flip_sum + 8'(cal_flip) + 8'd1) >> 1;
  assign cal_mean     = (cal_mean_sum > 8'd63) ? 6'd63 : cal_mean_sum[5:0];

  // ---------------------------------------------------------------------------
  // Outputs of the sequencer
  // ---------------------------------------------------------------------------

  always_comb begin
    burst_want = 1'b0;
    burst_code = RequestIdle;
    case (state)
      SearchOpen, SearchPoint: begin
        burst_want = 1'b1;
        burst_code = RequestPrbs;
      end
      AlignOpen, AlignScan, FrameOpen, FrameScan: begin
        burst_want = (state != AlignOpen && state != FrameOpen) || burst_idle;
        burst_code = RequestAlign;
      end
      TrainDone: begin
        burst_want = peer_offer && !check_enable && (burst_idle || burst_state == BurstRun);
        burst_code = RequestData;
      end
      CheckRun: begin
        burst_want = 1'b1;
        burst_code = RequestPrbs;
      end
      default: ;
    endcase
  end

  assign prbs_count   = (state == CheckRun) && !warming;
  assign prbs_check   = ((state == SearchPoint) && step >= 5'(PointSettle) &&
                         step < 5'(PointSettle + PointCheck)) || prbs_count;
  assign prbs_restart = restart_pulse || (prbs_count && errors_clear);

  always_comb begin
    case (state)
      TrainCal:                                            phase = 2'd1;
      SearchOpen, SearchPoint, SearchClose:                phase = 2'd2;
      AlignOpen, AlignScan, AlignClose,
      FrameOpen, FrameScan, FrameClose:                    phase = 2'd3;
      default:                                             phase = 2'd0;
    endcase
  end

  assign busy = phase != 2'd0;

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state              <= TrainIdle;
      phase_clocks       <= '0;
      finished           <= 1'b0;
      clocks             <= '0;
      done               <= 1'b0;
      cal_timeout        <= 1'b0;
      cal_clamped        <= 1'b0;
      search_timeout     <= 1'b0;
      align_timeout      <= 1'b0;
      term_code          <= 6'd32;
      vref_code          <= 5'd15;
      delay_code         <= 6'd0;
      cal_clk            <= 1'b0;
      cal_swap           <= 1'b0;
      cal_only           <= 1'b0;
      cal_return         <= 1'b0;
      cal_saved          <= '0;
      cal_second         <= 1'b0;
      cal_probe          <= '0;
      cal_step           <= '0;
      cal_first_decision <= 1'b0;
      cal_ran_out        <= 1'b0;
      cal_code           <= '0;
      cal_flip_sum       <= '0;
      restart_pulse      <= 1'b0;
      step               <= '0;
      words              <= '0;
      rising             <= 1'b1;
      run_length         <= '0;
      run_start          <= '0;
      row_length         <= '0;
      row_low            <= '0;
      row_high           <= '0;
      best_length        <= '0;
      best_low           <= '0;
      best_high          <= '0;
      fail_length        <= '0;
      last_pass          <= '0;
      last_fail          <= '0;
      start_length       <= '0;
      pass_bounded       <= 1'b0;
      fail_bounded       <= 1'b0;
      period             <= '0;
      period_known       <= 1'b0;
      closed_length      <= '0;
      closed_low         <= '0;
      closed_high        <= '0;
      row_done           <= 1'b0;
      row_done_rising    <= 1'b0;
      row_done_start     <= '0;
      row_done_end       <= '0;
      join_zero          <= '0;
      join_top           <= '0;
      join_sum           <= '0;
      in_column          <= 1'b0;
      column_found       <= 1'b0;
      column_low         <= '0;
      column_high        <= '0;
      offset             <= '0;
      tries              <= '0;
      try_good           <= 1'b0;
      frame_start        <= '0;
      warming            <= 1'b0;
      rx_word            <= '0;
      rx_valid           <= 1'b0;
    end else begin
      restart_pulse <= 1'b0;
      rx_valid      <= 1'b0;
      row_done      <= 1'b0;
      if (phase_clocks != '1) phase_clocks <= phase_clocks + 1'b1;
      if (!finished && clocks != '1) clocks <= clocks + 1'b1;

      // forced codes
      if (force_term)  term_code  <= force_value[5:0];
      if (force_vref)  vref_code  <= force_value[4:0];
      if (force_delay) delay_code <= force_value[5:0];

      // the row just ended offers its two end runs for a join
      if (row_done) begin
        if (row_done_start != '0 && row_done_end != '0 &&
            8'(row_done_start) + 8'(row_done_end) > join_sum) begin
          join_sum  <= 8'(row_done_start) + 8'(row_done_end);
          join_zero <= row_done_rising ? row_done_start : row_done_end;
          join_top  <= row_done_rising ? row_done_end : row_done_start;
        end
      end

      case (state)

        // ---------------------------------------------------------------------
        // Calibration
        // ---------------------------------------------------------------------

        // Each probe settles 16 clocks, clocks the comparator for two and
        // waits two more for the synchroniser.
        TrainCal: begin
          cal_step <= cal_step + 1'b1;
          if (cal_step == 5'(SettleSteps))     cal_clk <= 1'b1;
          if (cal_step == 5'(SettleSteps + 2)) cal_clk <= 1'b0;

          if (phase_clocks >= 13'(CalLimit) || (cal_no_flip && cal_probed && cal_second && cal_ran_out)) begin
            // no flip in either pass, or out of time
            cal_timeout <= 1'b1;
            cal_swap    <= 1'b0;
            cal_clk     <= 1'b0;
            if (cal_only) begin
              term_code <= cal_saved;
              if (cal_return) state <= TrainDone;
              else            state <= TrainIdle;
            end else begin
              finished  <= 1'b1;
              state     <= TrainIdle;
            end
          end else if (cal_pass_end) begin
            cal_step <= '0;
            if (cal_no_flip) cal_ran_out <= 1'b1;
            if (!cal_second) begin
              cal_flip_sum <= 8'(cal_flip);
              cal_second   <= 1'b1;
              cal_swap     <= 1'b1;
              cal_probe    <= 3'd0;
              term_code    <= 6'd0;
            end else begin
              term_code   <= cal_mean;
              cal_clamped <= cal_ran_out || cal_no_flip;
              cal_swap    <= 1'b0;
              if (cal_only && cal_return) begin
                state <= TrainDone;
              end else if (cal_only) begin
                state <= TrainIdle;
              end else begin
                state        <= SearchOpen;
                phase_clocks <= '0;
                in_column    <= 1'b0;
                rising       <= 1'b1;
                run_length   <= '0;
                row_length   <= '0;
                best_length  <= '0;
                start_length <= '0;
                last_pass    <= '0;
                last_fail    <= '0;
                period_known <= 1'b0;
                closed_length <= '0;
                join_sum     <= '0;
                vref_code    <= '0;
                delay_code   <= '0;
              end
            end
          end else if (cal_probed) begin
            cal_step <= '0;
            case (cal_probe)
              3'd0: begin
                cal_first_decision <= cal_decision;
                term_code          <= 6'd63;
                cal_probe          <= 3'd1;
              end
              3'd1: begin
                cal_code  <= '0;
                term_code <= 6'd32;
                cal_probe <= 3'd2;
              end
              default: begin
                // keep the bit while the decision stays on the side of code 0
                cal_code  <= cal_kept;
                cal_probe <= cal_probe + 1'b1;
                term_code <= cal_kept | (6'd32 >> (cal_probe - 3'd1));
              end
            endcase
          end
        end

        // ---------------------------------------------------------------------
        // 2-D search
        // ---------------------------------------------------------------------

        SearchOpen: begin
          if (wait_over) begin
            search_timeout <= 1'b1;
            finished       <= 1'b1;
            state          <= TrainIdle;
          end else if (burst_state == BurstRun && since_open >= 8'(WarmUp)) begin
            state         <= SearchPoint;
            step          <= '0;
            words         <= '0;
            restart_pulse <= 1'b1;
          end
        end

        // Vref rises once a row and the delay sweeps up and down in turn, so
        // every step moves one code by one and the ladder settles within the
        // point's four words.
        SearchPoint: begin
          step <= step + 1'b1;
          if (prbs_check && raw_valid) words <= words + 1'b1;

          if (step == 5'(PointSettle + PointCheck)) begin
            step          <= '0;
            words         <= '0;
            restart_pulse <= 1'b1;

            if (in_column) begin
              // column at the centre delay, Vref from 31 down
              if (point_pass) begin
                if (!column_found) column_high <= vref_code;
                column_low   <= vref_code;
                column_found <= 1'b1;
              end
              if (vref_code != 5'd0) vref_code <= vref_code - 1'b1;
              else                   state     <= SearchClose;
            end else begin
              run_length <= point_length;
              run_start  <= point_start;
              row_length <= row_length_next;
              row_low    <= row_low_next;
              row_high   <= row_high_next;

              // Runs bounded by an edge at both ends, and the period. A run of
              // one code is a blip and makes no edge for the run after it.
              if (point_pass) begin
                fail_length  <= '0;
                if (point_first)      pass_bounded <= 1'b0;
                else if (point_enter) pass_bounded <= fail_length >= 7'(EdgeRun);
              end else begin
                fail_length  <= (point_first || previous_pass) ? 7'd1 : fail_length + 1'b1;
                if (point_first)      fail_bounded <= 1'b0;
                else if (point_leave) fail_bounded <= run_length >= 7'(EdgeRun);
              end
              if (point_enter) begin
                last_fail <= fail_bounded ? fail_length : '0;
                if (enter_valid) begin
                  period       <= enter_period[5:0];
                  period_known <= 1'b1;
                end
              end
              if (point_leave) begin
                last_pass <= pass_bounded ? run_length : '0;
                if (!pass_bounded) start_length <= run_length;
                if (pass_bounded && beats_closed) begin
                  closed_length <= run_length;
                  closed_low    <= closed_low_next;
                  closed_high   <= closed_high_next;
                end
                if (leave_valid) begin
                  period       <= leave_period[5:0];
                  period_known <= 1'b1;
                end
              end

              if (!row_end) begin
                delay_code <= rising ? delay_code + 1'b1 : delay_code - 1'b1;
              end else begin
                if (point_longer ? beats_best : row_beats_best) begin
                  best_length <= row_length_next;
                  best_low    <= row_low_next;
                  best_high   <= row_high_next;
                end
                row_done        <= 1'b1;
                row_done_rising <= rising;
                row_done_start  <= (point_leave && !pass_bounded) ? run_length : start_length;
                row_done_end    <= point_length;
                run_length      <= '0;
                row_length      <= '0;
                start_length    <= '0;
                last_pass       <= '0;
                last_fail       <= '0;
                rising          <= ~rising;
                if (vref_code != 5'd31) vref_code <= vref_code + 1'b1;
                else                    state     <= SearchClose;
              end
            end
          end
        end

        // After the grid the column of the centre delay is scanned again,
        // so that rows checked before the sender started cannot bias the
        // Vref centre.
        SearchClose: if (wait_over) begin
          search_timeout <= 1'b1;
          finished       <= 1'b1;
          state          <= TrainIdle;
        end else if (burst_idle) begin
          if (!in_column) begin
            if (best_length == '0) begin
              search_timeout <= 1'b1;
              finished       <= 1'b1;
              state          <= TrainIdle;
            end else begin
              in_column    <= 1'b1;
              column_found <= 1'b0;
              delay_code   <= early_delay;
              vref_code    <= 5'd31;
              state        <= SearchOpen;
            end
          end else if (!column_found) begin
            search_timeout <= 1'b1;
            finished       <= 1'b1;
            state          <= TrainIdle;
          end else begin
            vref_code    <= 5'((6'(column_low) + 6'(column_high)) >> 1);
            state        <= AlignOpen;
            phase_clocks <= '0;
          end
        end

        // ---------------------------------------------------------------------
        // Alignment
        // ---------------------------------------------------------------------

        AlignOpen: begin
          offset     <= '0;
          tries      <= '0;
          try_good   <= 1'b1;
          if (wait_over) begin
            align_timeout <= 1'b1;
            finished      <= 1'b1;
            state         <= TrainIdle;
          end else if (burst_idle) begin
            state <= AlignScan;
          end
        end

        // each position is tried on four words past the head of the burst
        AlignScan: begin
          if (phase_clocks >= 13'(AlignLimit)) begin
            align_timeout <= 1'b1;
            finished      <= 1'b1;
            state         <= AlignClose;
          end else if (seen_valid && seen_index >= 16'(AlignSkip)) begin
            tries    <= tries + 1'b1;
            try_good <= try_good && seen_match;
            if (tries == 3'd3) begin
              tries    <= '0;
              try_good <= 1'b1;
              if (try_good && seen_match) begin
                state <= AlignClose;
              end else if (offset == 4'd15) begin
                align_timeout <= 1'b1;
                finished      <= 1'b1;
                state         <= AlignClose;
              end else begin
                offset <= offset + 1'b1;
              end
            end
          end
        end

        AlignClose: if (wait_over) begin
          align_timeout <= 1'b1;
          finished      <= 1'b1;
          state         <= TrainIdle;
        end else if (burst_idle) begin
          if (finished) state <= TrainIdle;
          else          state <= FrameOpen;
        end

        // A second burst finds the first word after the preamble at the
        // position found, so that data bursts can be framed.
        FrameOpen: begin
          tries    <= '0;
          try_good <= 1'b0;
          if (wait_over) begin
            align_timeout <= 1'b1;
            finished      <= 1'b1;
            state         <= TrainIdle;
          end else if (burst_idle) begin
            state <= FrameScan;
          end
        end

        FrameScan: begin
          if (phase_clocks >= 13'(AlignLimit)) begin
            align_timeout <= 1'b1;
            finished      <= 1'b1;
            state         <= FrameClose;
          end else if (seen_valid) begin
            if (!try_good) begin
              if (seen_match) begin
                frame_start <= seen_index;
                try_good    <= 1'b1;
                tries       <= 3'd1;
              end else if (seen_index >= 16'(FrameLimit)) begin
                align_timeout <= 1'b1;
                finished      <= 1'b1;
                state         <= FrameClose;
              end
            end else begin
              tries <= tries + 1'b1;
              if (!seen_match) begin
                align_timeout <= 1'b1;
                finished      <= 1'b1;
                state         <= FrameClose;
              end else if (tries == 3'd3) begin
                state <= FrameClose;
              end
            end
          end
        end

        FrameClose: if (wait_over) begin
          align_timeout <= 1'b1;
          finished      <= 1'b1;
          state         <= TrainIdle;
        end else if (burst_idle) begin
          if (!finished) done <= 1'b1;
          finished <= 1'b1;
          if (finished) state <= TrainIdle;
          else          state <= TrainDone;
        end

        // ---------------------------------------------------------------------
        // Read bursts
        // ---------------------------------------------------------------------

        // Every data word of the burst takes the next mark, and only the
        // words that the peer marked are delivered.
        TrainDone: begin
          if (data_word && mark_ready) begin
            rx_word  <= aligned;
            rx_valid <= marks[mark_out];
          end
          if (check_enable) state <= CheckOpen;
        end

        // ---------------------------------------------------------------------
        // PRBS check at the trained codes
        // ---------------------------------------------------------------------

        // The checkers are restarted once the burst has warmed up, and then
        // count until the check is turned off.
        CheckOpen: if (wait_over || burst_idle) begin
          state   <= CheckRun;
          warming <= 1'b1;
        end

        CheckRun: begin
          if (warming && burst_state == BurstRun && since_open >= 8'(WarmUp)) begin
            warming       <= 1'b0;
            restart_pulse <= 1'b1;
          end
          if (!check_enable) state <= CheckClose;
        end

        CheckClose: if (wait_over || burst_idle) state <= TrainDone;

        default: ;
      endcase

      // calibration alone, between bursts
      if (cal_start) begin
        cal_only     <= 1'b1;
        cal_return   <= state == TrainDone || state == CheckOpen || state == CheckRun || state == CheckClose;
        cal_saved    <= term_code;
        cal_timeout  <= 1'b0;
        cal_clamped  <= 1'b0;
        cal_ran_out  <= 1'b0;
        phase_clocks <= '0;
        state        <= TrainCal;
        cal_second   <= 1'b0;
        cal_swap     <= 1'b0;
        cal_clk      <= 1'b0;
        cal_probe    <= '0;
        cal_step     <= '0;
        term_code    <= 6'd0;
      end

      // start, from any state that is not training
      if (start) begin
        clocks         <= '0;
        done           <= !role_read;
        cal_timeout    <= 1'b0;
        cal_clamped    <= 1'b0;
        search_timeout <= 1'b0;
        align_timeout  <= 1'b0;
        finished       <= !role_read;
        phase_clocks   <= '0;
        if (role_read) state <= TrainCal;
        else           state <= TrainIdle;
        cal_only       <= 1'b0;
        cal_second     <= 1'b0;
        cal_swap       <= 1'b0;
        cal_clk        <= 1'b0;
        cal_ran_out    <= 1'b0;
        cal_probe      <= '0;
        cal_step       <= '0;
        if (role_read) term_code <= 6'd0;
      end
    end
  end

endmodule

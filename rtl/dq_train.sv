// =============================================================================
// dq_train.sv   Training sequencer and read bursts
// =============================================================================

module dq_train (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        role_read,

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
  input  logic        prbs_pass,

  // words offered by the peer, and the peer's mark of each slot sent
  input  logic        peer_offer,
  input  logic        peer_slot_valid,
  output logic [15:0] rx_word,
  output logic        rx_valid,

  // status
  output logic        done,
  output logic        cal_timeout,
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
        BurstClose: if (since_close == 8'(DrainAt)) burst_state <= BurstDrain;
        default:    if (quiet >= 4'd4) burst_state <= BurstIdle;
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
    AlignOpen, AlignScan, AlignClose, FrameOpen, FrameScan, FrameClose, TrainDone
  } train_state_t;

  train_state_t state;
  logic [12:0]  phase_clocks;
  logic         finished;

  // calibration
  logic         cal_second;         // second pass, cal_swap high
  logic [2:0]   cal_probe;          // 0: code 0, 1: code 63, 2 to 7: bits 5 to 0
  logic [4:0]   cal_step;
  logic         cal_first_decision;
  logic [5:0]   cal_code;
  logic [7:0]   cal_flip_sum;
  logic [5:0]   cal_trial;
  logic [5:0]   cal_kept;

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

  // alignment
  logic [2:0]   tries;
  logic         try_good;
  logic [15:0]  frame_start;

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
  // Point bookkeeping
  // ---------------------------------------------------------------------------

  logic         point_pass;
  logic [6:0]   point_length;
  logic [5:0]   point_low, point_high, point_start;
  logic         point_longer;
  logic         row_end;
  logic [6:0]   row_length_next;
  logic [5:0]   row_low_next, row_high_next;

  // The runs and codes hold still through a point, so their compares are
  // registered while it settles, to keep them off the path from the checkers.
  logic         beats_row, beats_best, row_beats_best, start_below;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      beats_row      <= 1'b0;
      beats_best     <= 1'b0;
      row_beats_best <= 1'b0;
      start_below    <= 1'b0;
    end else begin
      beats_row      <= run_length + 1'b1 > row_length;
      beats_best     <= run_length + 1'b1 > best_length;
      row_beats_best <= row_length > best_length;
      start_below    <= run_length != '0 && run_start < delay_code;
    end
  end

  always_comb begin
    point_pass   = prbs_pass && words == 5'(PointCheck);
    point_start  = (run_length == '0) ? delay_code : run_start;
    point_length = point_pass ? run_length + 1'b1 : '0;
    point_low    = start_below ? point_start : delay_code;
    point_high   = start_below ? delay_code : point_start;
    point_longer = point_pass && beats_row;

    row_length_next = point_longer ? point_length : row_length;
    row_low_next    = point_longer ? point_low    : row_low;
    row_high_next   = point_longer ? point_high   : row_high;
    row_end         = rising ? (delay_code == 6'd63) : (delay_code == 6'd0);
  end

  assign centre_delay = 6'((7'(best_low) + 7'(best_high)) >> 1);
  assign cal_trial    = cal_code | (6'd32 >> (cal_probe - 3'd2));
  assign cal_kept     = (cal_decision == cal_first_decision) ? cal_trial : cal_code;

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
        burst_want = peer_offer && (burst_idle || burst_state == BurstRun);
        burst_code = RequestData;
      end
      default: ;
    endcase
  end

  assign prbs_check = (state == SearchPoint) && step >= 5'(PointSettle) &&
                      step < 5'(PointSettle + PointCheck);

  always_comb begin
    case (state)
      TrainCal:                                            phase = 2'd1;
      SearchOpen, SearchPoint, SearchClose:                phase = 2'd2;
      AlignOpen, AlignScan, AlignClose,
      FrameOpen, FrameScan, FrameClose:                    phase = 2'd3;
      default:                                             phase = 2'd0;
    endcase
  end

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
      search_timeout     <= 1'b0;
      align_timeout      <= 1'b0;
      term_code          <= 6'd32;
      vref_code          <= 5'd15;
      delay_code         <= 6'd0;
      cal_clk            <= 1'b0;
      cal_swap           <= 1'b0;
      cal_second         <= 1'b0;
      cal_probe          <= '0;
      cal_step           <= '0;
      cal_first_decision <= 1'b0;
      cal_code           <= '0;
      cal_flip_sum       <= '0;
      prbs_restart       <= 1'b0;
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
      in_column          <= 1'b0;
      column_found       <= 1'b0;
      column_low         <= '0;
      column_high        <= '0;
      offset             <= '0;
      tries              <= '0;
      try_good           <= 1'b0;
      frame_start        <= '0;
      rx_word            <= '0;
      rx_valid           <= 1'b0;
    end else begin
      prbs_restart <= 1'b0;
      rx_valid     <= 1'b0;
      if (phase_clocks != '1) phase_clocks <= phase_clocks + 1'b1;
      if (!finished && clocks != '1) clocks <= clocks + 1'b1;

      // forced codes
      if (force_term)  term_code  <= force_value[5:0];
      if (force_vref)  vref_code  <= force_value[4:0];
      if (force_delay) delay_code <= force_value[5:0];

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

          if (phase_clocks == 13'(CalLimit - 1)) begin
            cal_timeout <= 1'b1;
            finished    <= 1'b1;
            state       <= TrainIdle;
          end else if (cal_step == 5'(SettleSteps + 5)) begin
            cal_step <= '0;
            case (cal_probe)
              3'd0: begin
                cal_first_decision <= cal_decision;
                term_code          <= 6'd63;
                cal_probe          <= 3'd1;
              end
              3'd1: begin
                if (cal_decision == cal_first_decision) begin
                  cal_timeout <= 1'b1;
                  finished    <= 1'b1;
                  state       <= TrainIdle;
                end
                cal_code  <= '0;
                term_code <= 6'd32;
                cal_probe <= 3'd2;
              end
              default: begin
                // keep the bit while the decision stays on the side of code 0
                cal_code <= cal_kept;
                if (cal_probe != 3'd7) begin
                  cal_probe <= cal_probe + 1'b1;
                  term_code <= cal_kept | (6'd32 >> (cal_probe - 3'd1));
                end else begin
                  // the flip code is one above the last code on that side
                  if (!cal_second) begin
                    cal_flip_sum <= 8'(cal_kept) + 8'd1;
                    cal_second   <= 1'b1;
                    cal_swap     <= 1'b1;
                    cal_probe    <= 3'd0;
                    term_code    <= 6'd0;
                  end else begin
                    // both flips at 64 would wrap to code 0
                    term_code <= (cal_flip_sum + 8'(cal_kept) + 8'd2 > 8'd127)
                               ? 6'd63 : 6'((cal_flip_sum + 8'(cal_kept) + 8'd2) >> 1);
                    cal_swap     <= 1'b0;
                    state        <= SearchOpen;
                    phase_clocks <= '0;
                    in_column    <= 1'b0;
                    rising       <= 1'b1;
                    run_length   <= '0;
                    row_length   <= '0;
                    best_length  <= '0;
                    vref_code    <= '0;
                    delay_code   <= '0;
                  end
                end
              end
            endcase
          end
        end

        // ---------------------------------------------------------------------
        // 2-D search
        // ---------------------------------------------------------------------

        SearchOpen: begin
          if (burst_idle) phase_clocks <= '0;
          else if (phase_clocks == 13'(WarmUp)) begin
            state        <= SearchPoint;
            step         <= '0;
            words        <= '0;
            prbs_restart <= 1'b1;
          end
        end

        // Vref rises once a row and the delay sweeps up and down in turn, so
        // every step moves one code by one and the ladder settles within the
        // point's four words.
        SearchPoint: begin
          step <= step + 1'b1;
          if (prbs_check && raw_valid) words <= words + 1'b1;

          if (step == 5'(PointSettle + PointCheck)) begin
            step         <= '0;
            words        <= '0;
            prbs_restart <= 1'b1;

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
              if (!row_end) begin
                delay_code <= rising ? delay_code + 1'b1 : delay_code - 1'b1;
              end else begin
                if (point_longer ? beats_best : row_beats_best) begin
                  best_length <= row_length_next;
                  best_low    <= row_low_next;
                  best_high   <= row_high_next;
                end
                run_length <= '0;
                row_length <= '0;
                rising     <= ~rising;
                if (vref_code != 5'd31) vref_code <= vref_code + 1'b1;
                else                    state     <= SearchClose;
              end
            end
          end
        end

        // After the grid the column of the centre delay is scanned again,
        // so that rows checked before the sender started cannot bias the
        // Vref centre.
        SearchClose: if (burst_idle) begin
          if (!in_column) begin
            if (best_length == '0) begin
              search_timeout <= 1'b1;
              finished       <= 1'b1;
              state          <= TrainIdle;
            end else begin
              in_column    <= 1'b1;
              column_found <= 1'b0;
              delay_code   <= centre_delay;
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
          if (burst_idle) state <= AlignScan;
        end

        // each position is tried on four words past the head of the burst
        AlignScan: begin
          if (phase_clocks == 13'(AlignLimit)) begin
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

        AlignClose: if (burst_idle) begin
          if (finished) state <= TrainIdle;
          else          state <= FrameOpen;
        end

        // A second burst finds the first word after the preamble at the
        // position found, so that data bursts can be framed.
        FrameOpen: begin
          tries    <= '0;
          try_good <= 1'b0;
          if (burst_idle) state <= FrameScan;
        end

        FrameScan: begin
          if (phase_clocks == 13'(AlignLimit)) begin
            align_timeout <= 1'b1;
            finished      <= 1'b1;
            state         <= FrameClose;
          end else if (seen_valid) begin
            if (!try_good) begin
              if (seen_match) begin
                frame_start <= seen_index;
                try_good    <= 1'b1;
                tries       <= 3'd1;
              end else if (seen_index == 16'(FrameLimit)) begin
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

        FrameClose: if (burst_idle) begin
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
        end

        default: ;
      endcase

      // start, from any state
      if (start) begin
        clocks         <= '0;
        done           <= !role_read;
        cal_timeout    <= 1'b0;
        search_timeout <= 1'b0;
        align_timeout  <= 1'b0;
        finished       <= !role_read;
        phase_clocks   <= '0;
        if (role_read) state <= TrainCal;
        else           state <= TrainIdle;
        cal_second     <= 1'b0;
        cal_swap       <= 1'b0;
        cal_clk        <= 1'b0;
        cal_probe      <= '0;
        cal_step       <= '0;
        if (role_read) term_code <= 6'd0;
      end
    end
  end

endmodule

// =============================================================================
// dq_logic.sv   Logic of one DQ slice
// =============================================================================

module dq_logic (
  input  logic        clk,
  input  logic        ck250,
  input  logic        rst_n,

  // register bus
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,

  // user words
  input  logic [15:0] tx_word,
  input  logic        tx_valid,
  output logic        tx_ready,
  output logic [15:0] rx_word,
  output logic        rx_valid,

  // command bus stand-in
  output logic [1:0]  peer_out,
  input  logic [1:0]  peer_in,

  // slice
  output logic [7:0]  tx_data,
  output logic [7:0]  dqs_data,
  output logic        tx_en,
  output logic [2:0]  tap_enable,
  output logic        odt_en,
  output logic [5:0]  term_code,
  output logic [4:0]  vref_code,
  output logic [5:0]  delay_code,
  output logic        dqs_gate,
  output logic        div_reset,
  output logic        cal_clk,
  output logic        cal_swap,
  input  logic        cal_out,
  input  logic [7:0]  rx_data,
  input  logic        rx_ck250
);

  // ===========================================================================
  // Reset synchronisers
  // ===========================================================================

  // rst_n clears every flop at once. Each domain leaves reset on the second
  // edge of its own clock after rst_n rises, so register writes count from the
  // third clk edge.
  logic clk_rst_n, ck250_rst_n, rx_rst_n;

  dq_reset_sync u_clk_reset (
    .clk          (clk),
    .rst_n        (rst_n),
    .domain_rst_n (clk_rst_n)
  );

  dq_reset_sync u_ck250_reset (
    .clk          (ck250),
    .rst_n        (rst_n),
    .domain_rst_n (ck250_rst_n)
  );

  dq_reset_sync u_rx_reset (
    .clk          (rx_ck250),
    .rst_n        (rst_n),
    .domain_rst_n (rx_rst_n)
  );

  // ===========================================================================
  // Registers
  // ===========================================================================

  logic        start, cal_start, main_only, long_pattern, role_read, check_enable;
  logic        force_term, force_vref, force_delay, errors_clear;
  logic        busy, done, cal_timeout, cal_clamped, search_timeout, align_timeout;
  logic [1:0]  phase;
  logic [4:0]  bit_errors;
  logic [19:0] clocks;

  dq_regs u_regs (
    .clk          (clk),
    .rst_n        (clk_rst_n),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_write    (reg_write),
    .reg_rdata    (reg_rdata),
    .start        (start),
    .cal_start    (cal_start),
    .main_only    (main_only),
    .long_pattern (long_pattern),
    .role_read    (role_read),
    .check_enable (check_enable),
    .force_term   (force_term),
    .force_vref   (force_vref),
    .force_delay  (force_delay),
    .errors_clear (errors_clear),
    .busy         (busy),
    .term_code    (term_code),
    .cal_clamped  (cal_clamped),
    .vref_code    (vref_code),
    .delay_code   (delay_code),
    .status       ({phase, align_timeout, search_timeout, cal_timeout, done}),
    .new_errors   (bit_errors),
    .clocks       (clocks)
  );

  assign tap_enable = main_only ? 3'b000 : 3'b111;

  // ===========================================================================
  // Sender, in the write role
  // ===========================================================================

  // The peer pair stands in for the command bus of a lane and is registered at
  // both ends. A slice in the read role sends its request on peer_out, and the
  // slice in the write role answers it.
  //
  //   Reader's peer_out   Request
  //   0                   Idle, the writer's driver off after the postamble
  //   1                   PRBS on every stream, for the 2-D search
  //   2                   Fixed alignment word
  //   3                   User words, one slot for every clock of the request
  //
  //   Writer's peer_out   Meaning
  //   bit 0               User words offered (tx_valid)
  //   bit 1               The data slot just sent holds a user word
  //
  // The writer answers a request with four words of DQS held low, a preamble
  // word and one data slot for every clock of the request, the slot of a request
  // on clock t being sent on clock t + 7. The postamble (two words) and four
  // words of DQS held low follow before the driver is turned off. A trained
  // reader asks for user words while they are offered, and delivers the slots
  // that the writer marked, so a slot left empty by a drop of tx_valid is
  // skipped.

  localparam logic [1:0]  RequestIdle  = 2'd0;
  localparam logic [1:0]  RequestPrbs  = 2'd1;
  localparam logic [1:0]  RequestAlign = 2'd2;
  localparam logic [1:0]  RequestData  = 2'd3;
  localparam logic [15:0] AlignWord    = 16'h358E;
  localparam logic [15:0] StrobeWord   = 16'h5555;

  typedef enum logic [2:0] {
    SendIdle, SendLow, SendPreamble, SendData, SendPostamble, SendTail
  } send_state_t;

  send_state_t send_state;
  logic [1:0]  peer_seen;
  logic [1:0]  request;
  logic        offer, slot_valid;
  logic [1:0]  send_code;
  logic [4:0]  peer_line;
  logic [2:0]  send_count;
  logic        data_slot;
  logic [15:0] send_word, send_strobe, slot_word;
  logic        send_enable;
  logic [15:0] gen_word;

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      peer_seen <= RequestIdle;
      peer_line <= '0;
    end else begin
      peer_seen <= peer_in;
      peer_line <= {peer_line[3:0], !role_read && peer_seen != RequestIdle};
    end
  end

  // the request of seven clocks before
  assign data_slot = (send_state == SendPreamble || send_state == SendData) && peer_line[4];
  assign tx_ready  = !role_read && data_slot && send_code == RequestData;

  always_comb begin
    case (send_code)
      RequestPrbs:  slot_word = gen_word;
      RequestAlign: slot_word = AlignWord;
      RequestData:  slot_word = tx_valid ? tx_word : 16'h0000;   // unmarked when not valid
      default:      slot_word = 16'h0000;
    endcase
  end

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      send_state  <= SendIdle;
      send_code   <= RequestIdle;
      send_count  <= '0;
      send_word   <= '0;
      send_strobe <= '0;
      send_enable <= 1'b0;
      offer       <= 1'b0;
      slot_valid  <= 1'b0;
    end else begin
      offer       <= tx_valid && !role_read;
      slot_valid  <= tx_valid && tx_ready;
      send_word   <= 16'h0000;
      send_strobe <= 16'h0000;
      send_enable <= 1'b1;
      send_count  <= send_count + 1'b1;
      case (send_state)
        SendIdle: begin
          send_enable <= 1'b0;
          send_count  <= 3'd1;
          if (!role_read && peer_seen != RequestIdle) begin
            send_state  <= SendLow;
            send_code   <= peer_seen;
            send_enable <= 1'b1;
          end
        end
        SendLow: if (send_count == 3'd4) begin
          send_state  <= SendPreamble;
          send_strobe <= StrobeWord;
        end
        SendPreamble, SendData: begin
          send_strobe <= StrobeWord;
          send_count  <= 3'd1;
          if (data_slot) begin
            send_state <= SendData;
            send_word  <= slot_word;
          end else begin
            send_state <= SendPostamble;
          end
        end
        SendPostamble: begin
          if (send_count == 3'd2) begin
            send_state <= SendTail;
            send_count <= 3'd1;
          end else begin
            send_strobe <= StrobeWord;
          end
        end
        default: if (send_count == 3'd4) begin
          send_state  <= SendIdle;
          send_enable <= 1'b0;
        end
      endcase
      if (role_read) begin
        send_state  <= SendIdle;
        send_enable <= 1'b0;
      end
    end
  end

  // ===========================================================================
  // Gearbox and receive FIFO
  // ===========================================================================

  logic [15:0] rx_pair, raw_word;
  logic        rx_write, raw_valid;

  dq_gearbox u_gearbox (
    .clk         (clk),
    .ck250       (ck250),
    .clk_rst_n   (clk_rst_n),
    .ck250_rst_n (ck250_rst_n),
    .send_word   (send_word),
    .send_strobe (send_strobe),
    .send_enable (send_enable),
    .tx_data     (tx_data),
    .dqs_data    (dqs_data),
    .tx_en       (tx_en),
    .rx_ck250    (rx_ck250),
    .rx_rst_n    (rx_rst_n),
    .rx_restart  (div_reset),
    .rx_data     (rx_data),
    .rx_pair     (rx_pair),
    .rx_write    (rx_write)
  );

  dq_rx_fifo u_fifo (
    .wclk   (rx_ck250),
    .wrst_n (rx_rst_n),
    .write  (rx_write),
    .wdata  (rx_pair),
    .rclk   (clk),
    .rrst_n (clk_rst_n),
    .rdata  (raw_word),
    .rvalid (raw_valid)
  );

  // ===========================================================================
  // PRBS and training
  // ===========================================================================

  logic prbs_restart, prbs_check, prbs_count, prbs_pass;
  logic cal_decision;

  dq_prbs u_prbs (
    .clk          (clk),
    .rst_n        (clk_rst_n),
    .long_pattern (long_pattern),
    .advance      (data_slot && send_code == RequestPrbs),
    .gen_word     (gen_word),
    .restart      (prbs_restart),
    .check        (prbs_check),
    .count        (prbs_count),
    .rx_valid     (raw_valid),
    .rx_pair      (raw_word),
    .pass         (prbs_pass),
    .bit_errors   (bit_errors)
  );

  dq_sync u_cal_sync (
    .clk   (clk),
    .rst_n (clk_rst_n),
    .d     (cal_out),
    .q     (cal_decision)
  );

  dq_train u_train (
    .clk            (clk),
    .rst_n          (clk_rst_n),
    .start          (start),
    .cal_start      (cal_start),
    .role_read      (role_read),
    .check_enable   (check_enable),
    .errors_clear   (errors_clear),
    .force_term     (force_term),
    .force_vref     (force_vref),
    .force_delay    (force_delay),
    .force_value    (reg_wdata[5:0]),
    .cal_decision   (cal_decision),
    .cal_clk        (cal_clk),
    .cal_swap       (cal_swap),
    .term_code      (term_code),
    .vref_code      (vref_code),
    .delay_code     (delay_code),
    .request        (request),
    .dqs_gate       (dqs_gate),
    .div_reset      (div_reset),
    .raw_word       (raw_word),
    .raw_valid      (raw_valid),
    .prbs_restart   (prbs_restart),
    .prbs_check     (prbs_check),
    .prbs_count     (prbs_count),
    .prbs_pass      (prbs_pass),
    .peer_offer      (peer_seen[0]),
    .peer_slot_valid (peer_seen[1]),
    .rx_word        (rx_word),
    .rx_valid       (rx_valid),
    .busy           (busy),
    .done           (done),
    .cal_timeout    (cal_timeout),
    .cal_clamped    (cal_clamped),
    .search_timeout (search_timeout),
    .align_timeout  (align_timeout),
    .phase          (phase),
    .clocks         (clocks)
  );

  assign peer_out = role_read ? request : {slot_valid, offer};
  assign odt_en   = role_read;

endmodule

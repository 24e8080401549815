// =============================================================================
// dq_prbs.sv   PRBS7 and PRBS15 generator and stream checkers
// =============================================================================

module dq_prbs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        long_pattern,     // 1: PRBS15, 0: PRBS7

  // generator, the next sixteen bits, bit 0 sent first
  input  logic        advance,
  output logic [15:0] gen_word,

  // checkers, one per stream
  input  logic        restart,
  input  logic        check,
  input  logic        rx_valid,
  input  logic [15:0] rx_pair,
  output logic        pass,
  output logic [4:0]  bit_errors
);

  // next bit of x^7 + x^6 + 1 or x^15 + x^14 + 1, history[0] the latest
  function automatic logic predict(logic [1:0] long_taps, logic [1:0] short_taps, logic long);
    return long ? ^long_taps : ^short_taps;
  endfunction

  // ---------------------------------------------------------------------------
  // Generator
  // ---------------------------------------------------------------------------

  logic [14:0] gen_history;
  logic [14:0] gen_next;
  logic [15:0] gen_bits;

  always_comb begin
    gen_next = gen_history;
    for (int k = 0; k < 16; k++) begin
      gen_bits[k] = predict(gen_next[14:13], gen_next[6:5], long_pattern);
      gen_next    = {gen_next[13:0], gen_bits[k]};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)       gen_history <= '1;
    else if (advance) gen_history <= gen_next;
  end

  assign gen_word = gen_bits;

  // ---------------------------------------------------------------------------
  // Checkers
  // ---------------------------------------------------------------------------

  // An m-sequence decimated by 8 is the same sequence shifted, so stream j
  // (bits j and j+8 of every word) obeys the generator's own recurrence and
  // seeds itself from its first bits. All zeros obey it too, hence the ones.
  logic [14:0] history  [8];
  logic [3:0]  seeded   [8];
  logic [7:0]  failed;
  logic [7:0]  ones;
  logic [14:0] history_next [8];
  logic [3:0]  seeded_next  [8];
  logic [1:0]  mismatch     [8];
  logic [4:0]  mismatch_count;
  logic [15:0] mismatch_seen;
  logic        count_seen;
  logic [3:0]  seed_length;

  assign seed_length = long_pattern ? 4'd15 : 4'd7;

  always_comb begin
    for (int j = 0; j < 8; j++) begin
      history_next[j] = history[j];
      seeded_next[j]  = seeded[j];
      for (int half = 0; half < 2; half++) begin
        mismatch[j][half] = (seeded_next[j] >= seed_length) &&
                            (rx_pair[8*half + j] != predict(history_next[j][14:13], history_next[j][6:5], long_pattern));
        history_next[j] = {history_next[j][13:0], rx_pair[8*half + j]};
        if (seeded_next[j] != 4'd15) seeded_next[j] = seeded_next[j] + 4'd1;
      end
    end
  end

  always_comb begin
    mismatch_count = '0;
    for (int k = 0; k < 16; k++) mismatch_count = mismatch_count + {4'd0, mismatch_seen[k]};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mismatch_seen <= '0;
      count_seen    <= 1'b0;
    end else begin
      count_seen <= rx_valid && check && !restart;
      for (int j = 0; j < 8; j++) begin
        mismatch_seen[2*j]   <= mismatch[j][0];
        mismatch_seen[2*j+1] <= mismatch[j][1];
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int j = 0; j < 8; j++) begin
        history[j] <= '0;
        seeded[j]  <= '0;
      end
      failed     <= '0;
      ones       <= '0;
      bit_errors <= '0;
    end else if (restart) begin
      for (int j = 0; j < 8; j++) seeded[j] <= '0;
      failed     <= '0;
      ones       <= '0;
      bit_errors <= '0;
    end else begin
      bit_errors <= '0;
      if (rx_valid) begin
        for (int j = 0; j < 8; j++) begin
          history[j] <= history_next[j];
          seeded[j]  <= seeded_next[j];
          if (check) begin
            if (mismatch[j] != 2'b00) failed[j] <= 1'b1;
            if (rx_pair[j] || rx_pair[8+j]) ones[j] <= 1'b1;
          end
        end
      end
      if (count_seen) bit_errors <= mismatch_count;
    end
  end

  assign pass = (failed == '0) && (ones == '1);

endmodule

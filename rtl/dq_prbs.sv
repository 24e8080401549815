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

  // checkers, one per stream; count adds their wrong bits to bit_errors
  input  logic        restart,
  input  logic        check,
  input  logic        count,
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
  // (bits j and j+8 of every word) obeys the generator's own recurrence. Each
  // stream's history follows the received bits until checking begins, then
  // runs free as a local generator, so that a wrong bit is counted once and
  // not again at the taps that read it. A run of mismatches reseeds it from
  // the stream. All zeros obey the recurrence too, so an all-zero seed is
  // refused and counted as a wrong bit, and a point needs a 1 on every stream.
  //
  // A stream takes both bits of a word at once. Neither prediction reads the
  // other, because the taps lie six bits or more back, which keeps the path
  // from the history short. Three words in a row with a mismatch on a stream
  // reseed it, so wrong bits at least two words apart are each counted.
  localparam logic [1:0] ReseedAt = 2'd3;      // words in a row with a mismatch

  logic [14:0] history [8];
  logic [3:0]  filled  [8];
  logic [7:0]  locked;
  logic [1:0]  misses  [8];
  logic [7:0]  failed;
  logic [7:0]  ones;
  logic [14:0] history_next [8];
  logic [3:0]  filled_next  [8];
  logic [7:0]  locked_next;
  logic [1:0]  misses_next  [8];
  logic [1:0]  mismatch     [8];
  logic [1:0]  counted      [8];
  logic [4:0]  counted_sum;
  logic [15:0] counted_seen;
  logic        count_seen;
  logic [3:0]  seed_length;

  assign seed_length = long_pattern ? 4'd15 : 4'd7;

  always_comb begin
    logic       zero_seed, ready, lock_now;
    logic [1:0] expected;
    for (int j = 0; j < 8; j++) begin
      expected[0] = predict(history[j][14:13], history[j][6:5], long_pattern);
      expected[1] = predict(history[j][13:12], history[j][5:4], long_pattern);
      zero_seed   = long_pattern ? (history[j] == '0) : (history[j][6:0] == '0);

      // lock once the seed is in and checking has begun
      ready          = !locked[j] && check && filled[j] >= seed_length;
      lock_now       = locked[j] || (ready && !zero_seed);
      mismatch[j][0] = lock_now && rx_pair[j]     != expected[0];
      mismatch[j][1] = lock_now && rx_pair[8 + j] != expected[1];
      locked_next[j] = lock_now;
      misses_next[j] = '0;

      if (lock_now) begin
        history_next[j] = {history[j][12:0], expected[0], expected[1]};
        filled_next[j]  = filled[j];
        counted[j]      = {count && mismatch[j][1], count && mismatch[j][0]};
        if (mismatch[j] != 2'b00) misses_next[j] = misses[j] + 2'd1;
        if (misses_next[j] == ReseedAt) begin
          locked_next[j] = 1'b0;
          filled_next[j] = '0;
          misses_next[j] = '0;
        end
      end else begin
        // a refused seed starts the fill again with this word's two bits
        history_next[j] = {history[j][12:0], rx_pair[j], rx_pair[8 + j]};
        filled_next[j]  = (ready && zero_seed) ? 4'd2 : (filled[j] >= 4'd14) ? 4'd15 : filled[j] + 4'd2;
        counted[j]      = {1'b0, count && ready && zero_seed};
      end
    end
  end

  always_comb begin
    counted_sum = '0;
    for (int k = 0; k < 16; k++) counted_sum = counted_sum + {4'd0, counted_seen[k]};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      counted_seen <= '0;
      count_seen   <= 1'b0;
    end else begin
      count_seen <= rx_valid && count && !restart;
      for (int j = 0; j < 8; j++) begin
        counted_seen[2*j]   <= counted[j][0];
        counted_seen[2*j+1] <= counted[j][1];
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int j = 0; j < 8; j++) begin
        history[j] <= '0;
        filled[j]  <= '0;
        misses[j]  <= '0;
      end
      locked     <= '0;
      failed     <= '0;
      ones       <= '0;
      bit_errors <= '0;
    end else if (restart) begin
      for (int j = 0; j < 8; j++) begin
        filled[j] <= '0;
        misses[j] <= '0;
      end
      locked     <= '0;
      failed     <= '0;
      ones       <= '0;
      bit_errors <= '0;
    end else begin
      bit_errors <= '0;
      if (rx_valid) begin
        for (int j = 0; j < 8; j++) begin
          history[j] <= history_next[j];
          filled[j]  <= filled_next[j];
          misses[j]  <= misses_next[j];
          locked[j]  <= locked_next[j];
          if (check) begin
            if (mismatch[j] != 2'b00) failed[j] <= 1'b1;
            if (rx_pair[j] || rx_pair[8+j]) ones[j] <= 1'b1;
          end
        end
      end
      if (count_seen) bit_errors <= counted_sum;
    end
  end

  assign pass = (failed == '0) && (ones == '1);

endmodule

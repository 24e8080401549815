// =============================================================================
// dq_lane_model.sv   Real-number model of the analog lane
// =============================================================================

`timescale 1ps/1fs

// Delays are computed at run time and are never zero.
/* verilator lint_off ZERODLY */

module dq_lane_model
  import dq_model_pkg::*;
(
  input  logic       ck250,
  input  logic [7:0] tx_data,
  input  logic [7:0] dqs_data,
  input  logic       tx_en,
  input  logic [2:0] tap_enable,
  input  logic       odt_en,
  input  logic [5:0] term_code,
  input  logic [4:0] vref_code,
  input  logic [5:0] delay_code,
  input  logic       dqs_gate,
  input  logic       div_reset,
  input  logic       cal_clk,
  input  logic       cal_swap,
  output logic       cal_out,
  output logic [7:0] rx_data,
  output logic       rx_ck250
);

  // ---------------------------------------------------------------------------
  // Parameters and plusargs
  // ---------------------------------------------------------------------------

  localparam real LoadPs  = 3000.0;    // writer loads its streams after CK250 rising
  localparam real ScanPs  = 50.0;      // DQS crossing search grid

  dq_params params;
  dq_line   dq_line_far;
  dq_line   dqs_line_far;

  real   zq_ohm;
  real   offset_extra_mv;
  real   strobe_shift_ps;
  int    slip_bits;
  int    seed;
  string wave_path;
  string trace_path;
  real   arrival_ps;

  initial begin
    string path;
    real   shift_ui;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file given (+params=FILE)");
    params       = new(path);
    dq_line_far  = new(params);
    dqs_line_far = new(params);
    arrival_ps   = dq_line_far.arrival();
    follow_termination();
    start_vref();

    if (!$value$plusargs("zq_ohm=%f", zq_ohm)) zq_ohm = 200.0;
    if (!$value$plusargs("slicer_offset_mv=%f", offset_extra_mv)) offset_extra_mv = 0.0;
    if (!$value$plusargs("strobe_shift_ui=%f", shift_ui)) shift_ui = 0.0;
    if (!$value$plusargs("rx_slip_bits=%d", slip_bits)) slip_bits = 0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("wave=%s", wave_path)) wave_path = "";
    if (!$value$plusargs("trace=%s", trace_path)) trace_path = "";
    strobe_shift_ps = shift_ui * params.ui_ps;

    if (zq_ohm < 0.0) $fatal(1, "+zq_ohm must not be negative");
    if (slip_bits < 0 || slip_bits > 15) $fatal(1, "+rx_slip_bits must lie in 0 to 15");
    if (strobe_shift_ps < 0.0) $fatal(1, "+strobe_shift_ui must not be negative");
    // The precursor of a word's last bit is the next word's first bit, which
    // the writer loads one word later.
    if (params.tx_latency_ps < LoadPs + params.ui_ps)
      $fatal(1, "tx_latency_ps %0.1f is shorter than the load and one bit", params.tx_latency_ps);
  end

  // ---------------------------------------------------------------------------
  // Far-end termination and Vref
  // ---------------------------------------------------------------------------

  // Both pads take the step table at the reader's termination code. The
  // code changes only while calibration runs, when the lines carry no data
  // that is judged.
  function automatic void follow_termination();
    real response[$];
    if (params == null || $isunknown(term_code)) return;
    params.step_at(int'(term_code), response);
    dq_line_far.use_table(response);
    dqs_line_far.use_table(response);
    arrival_ps = dq_line_far.arrival();
  endfunction

  always @(term_code) follow_termination();

  // The swept output moves toward a new tap with the ladder's time constant.
  // A code first known is taken as settled.
  real vref_from;
  real vref_to;
  real vref_since = -1.0;

  function automatic real vref_now(real instant);
    if (vref_since < 0.0) $fatal(1, "Vref read at %0.1f ps before its code is known", instant);
    return vref_to + (vref_from - vref_to) * $exp(-(instant - vref_since) / params.vref_tau_ps);
  endfunction

  always @(vref_code) if (params != null && !$isunknown(vref_code)) begin
    vref_from  = (vref_since < 0.0) ? params.vref_v[vref_code] : vref_now($realtime);
    vref_to    = params.vref_v[vref_code];
    vref_since = $realtime;
  end

  function automatic void start_vref();
    if ($isunknown(vref_code)) return;
    vref_from  = params.vref_v[vref_code];
    vref_to    = vref_from;
    vref_since = $realtime;
  endfunction

  // ---------------------------------------------------------------------------
  // Transmit: load, A-FFE legs, launch
  // ---------------------------------------------------------------------------

  typedef struct {
    real      launch;
    bit [7:0] data;
    bit [7:0] strobe;
    bit       enable;
    bit [2:0] taps;
  } word_t;

  word_t words[$];
  event  loaded;
  event  dqs_changed;

  always @(posedge ck250) begin
    automatic real edge_ps = $realtime;
    fork
      begin
        #(LoadPs);
        assert (!$isunknown({tx_data, dqs_data, tx_en, tap_enable}))
          else $error("writer inputs unknown at the load");
        words.push_back('{edge_ps + params.tx_latency_ps, tx_data, dqs_data, tx_en, tap_enable});
        ->loaded;
      end
    join_none
  end

  // legs of one bit, section 3 of the architecture: A1 always, A0 before a
  // change, A2 after a change, A3 two bits after one
  function automatic int legs(bit following, bit present, bit previous, bit earlier, bit [2:0] taps);
    return 5 + ((taps[0] && present != following) ? 1 : 0)
             + ((taps[1] && present != previous)  ? 3 : 0)
             + ((taps[2] && present != earlier)   ? 1 : 0);
  endfunction

  function automatic real source(bit following, bit present, bit previous, bit earlier, bit [2:0] taps, bit enable);
    int count;
    if (!enable) return params.vtt;
    count = legs(following, present, previous, earlier, taps);
    return present ? params.drv_up_v[count - 5] : params.drv_dn_v[count - 5];
  endfunction

  // launched DQ bits, for the error count of each sample
  localparam int History = 64;

  function automatic logic [5:0] slot(int n);
    return 6'(n % History);
  endfunction

  real      launch_time[History];
  bit       launch_bit[History];
  bit       launch_enable[History];
  int       launches;
  real      next_launch = 0.0;         // neither line changes before it

  initial begin
    word_t now_word;
    bit    dq_last, dq_earlier, dqs_last, dqs_earlier;
    bit    dq_next, dqs_next;
    real   instant;
    launches    = 0;
    dq_last     = 0;
    dq_earlier  = 0;
    dqs_last    = 0;
    dqs_earlier = 0;
    forever begin
      while (words.size() == 0) @(loaded);
      now_word = words.pop_front();
      for (int j = 0; j < 8; j++) begin
        instant = now_word.launch + j * params.ui_ps;
        if (instant < $realtime) $fatal(1, "bit launched %0.1f ps late", $realtime - instant);
        #(instant - $realtime);
        if (j == 7) begin
          if (words.size() == 0) $fatal(1, "the next word is not loaded when the last bit leaves");
          dq_next     = words[0].data[0];
          dqs_next    = words[0].strobe[0];
          next_launch = words[0].launch;
        end else begin
          dq_next     = now_word.data[j + 1];
          dqs_next    = now_word.strobe[j + 1];
          next_launch = now_word.launch + (j + 1) * params.ui_ps;
        end

        void'(dq_line_far.drive(instant, source(dq_next, now_word.data[j], dq_last, dq_earlier,
                                          now_word.taps, now_word.enable)));
        if (dqs_line_far.drive(instant, source(dqs_next, now_word.strobe[j], dqs_last, dqs_earlier,
                                               now_word.taps, now_word.enable)))
          ->dqs_changed;

        launch_time[slot(launches)]   = instant;
        launch_bit[slot(launches)]    = now_word.data[j];
        launch_enable[slot(launches)] = now_word.enable;
        launches++;

        dq_earlier  = dq_last;
        dq_last    = now_word.data[j];
        dqs_earlier = dqs_last;
        dqs_last   = now_word.strobe[j];
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Strobe receiver: DQS against the mid tap, gated
  // ---------------------------------------------------------------------------

  logic strobe_out = 1'b0;
  bit   dqs_high   = 1'b0;

  // A pad parked at VTT is read as no change, because rounding in the sum of
  // steps would otherwise toggle the receiver around zero.
  localparam real ParkedV = 1.0e-6;

  function automatic bit side(real volts, bit was);
    if (volts > ParkedV)  return 1'b1;
    if (volts < -ParkedV) return 1'b0;
    return was;
  endfunction

  // linear root of two samples, kept between them
  function automatic real root(real t0, real v0, real t1, real v1);
    real t;
    if (v0 == v1) return t1;
    t = t0 + (t1 - t0) * v0 / (v0 - v1);
    return (t < t0) ? t0 : (t > t1) ? t1 : t;
  endfunction

  // The scan runs ahead of simulated time as far as the next launch, because
  // the far pad is fixed until then, and waits only for the grid point that
  // shows a crossing, where the gate is read. Grid points are counted in
  // femtoseconds and divided as $realtime is, so that wait ends exactly on one.
  localparam longint ScanFs = longint'(ScanPs * 1.0e3);

  // A grid point whose estimate cannot reach the far side of the parked band
  // is passed without an exact read. Both ends of the grid step are read
  // exactly otherwise, the earlier one first, so that the line settles its old
  // changes at the same reads as a scan that reads every point. An estimate
  // found outside its margin at an exact read ends estimating for the run.
  bit estimating = 1'b1;

  initial begin
    longint grid_fs;
    real    t0, v0, t1, v1, tc, vc, grid_v, guess, margin, vtt;
    bit     high, v0_exact;
    #1;
    vtt = params.vtt;
    t0  = $realtime;
    v0  = dqs_line_far.at(t0) - vtt;
    v0_exact = 1'b1;
    grid_fs = longint'(t0 * 1.0e3);
    forever begin
      if (dqs_line_far.quiet(t0)) begin
        @(dqs_changed);
        t0 = $realtime;
        v0 = dqs_line_far.at(t0) - vtt;
        v0_exact = 1'b1;
        grid_fs = longint'(t0 * 1.0e3);
      end

      // next grid point, once the line is known there
      grid_fs += ScanFs;
      t1 = real'(grid_fs) / 1.0e3;
      if (t1 > next_launch) wait (t1 <= next_launch);

      // estimate first, never once it has missed
      if (estimating) begin
        guess  = dqs_line_far.estimate(t1) - vtt;
        margin = dqs_line_far.margin;
        if (dqs_high ? (guess - margin > -ParkedV) : (guess + margin < ParkedV)) begin
          t0       = t1;
          v0_exact = 1'b0;
          continue;
        end
      end

      // exact reads
      if (!v0_exact) v0 = dqs_line_far.at(t0) - vtt;
      v1       = dqs_line_far.at(t1) - vtt;
      grid_v   = v1;
      v0_exact = 1'b1;
      high     = side(v1, dqs_high);
      if (estimating && (v1 - guess > margin || guess - v1 > margin)) begin
        $warning("DQS estimate %0.3g V off at %0.1f ps against a margin of %0.3g V, so every grid point is read from here on",
                 v1 - guess, t1, margin);
        estimating = 1'b0;
      end

      if (high != dqs_high) begin
        // two steps of false position within the grid
        for (int k = 0; k < 2; k++) begin
          tc = root(t0, v0, t1, v1);
          vc = dqs_line_far.at(tc) - vtt;
          if ((vc > 0.0) == (v0 > 0.0)) begin t0 = tc; v0 = vc; end
          else begin t1 = tc; v1 = vc; end
        end
        tc = root(t0, v0, t1, v1);
        t1 = real'(grid_fs) / 1.0e3;
        if (t1 > $realtime) #(t1 - $realtime);
        dqs_high = high;
        strobe_edge(tc);
      end

      t0 = t1;
      v0 = grid_v;
    end
  end

  always @(dqs_gate) if (params != null) strobe_edge($realtime);

  // The delay line and divider follow the gated receiver output, rx_ck its
  // rising edges and rx_ck_b its falling ones, each with its own delays.
  task automatic strobe_edge(real instant);
    logic level;
    level = dqs_gate && dqs_high;
    if (level === strobe_out) return;
    strobe_out = level;
    schedule_clock(instant + (level ? params.strobe_path_ps[delay_code] : params.strobe_fall_ps[delay_code])
                   + strobe_shift_ps, level);
  endtask

  task automatic schedule_clock(real instant, logic rising);
    assert (!$isunknown(delay_code)) else $error("delay_code unknown at a strobe edge");
    fork
      begin
        #(instant - $realtime);
        if (rising) even_clock();
        else        odd_clock();
      end
    join_none
  endtask

  // ---------------------------------------------------------------------------
  // Slicers
  // ---------------------------------------------------------------------------

  // Decision of the slicer clocked at the current instant, taken one aperture
  // later against the swept Vref as it settles, with the offset and seeded
  // noise.
  task automatic slice(output bit decision);
    real instant, volts, noise, threshold;
    #(params.aperture_ps);
    instant = $realtime;
    assert (!$isunknown({vref_code, odt_en})) else $error("reader codes unknown at a sample");
    assert (odt_en) else $error("slicer samples at %0.1f ps with the termination off", instant);
    volts     = dq_line_far.at(instant);
    noise     = params.slicer_noise_mv * 1.0e-3 * $dist_normal(seed, 0, 1000000) / 1.0e6;
    threshold = vref_now(instant) + (params.slicer_offset_mv + offset_extra_mv) * 1.0e-3;
    decision  = (volts - threshold + noise > 0.0);
    count_error(instant, decision);
  endtask

  // ---------------------------------------------------------------------------
  // Divider and demux
  // ---------------------------------------------------------------------------

  // Serial bits by index from the divider's start: even slicer 2k, odd 2k+1.
  bit     serial[64];
  int     cycle;                       // rx_ck rising edges since the start, -1 in reset
  logic   rx_ck500 = 1'b0;

  initial begin
    cycle    = -1;
    rx_ck250 = 1'b0;
    rx_data  = 8'h00;
  end

  always @(posedge div_reset) begin
    cycle    = -1;
    rx_ck500 = 1'b0;
    rx_ck250 = 1'b0;
  end

  task automatic even_clock();
    int     index;
    bit     decision;
    if (!div_reset) begin
      cycle++;
      rx_ck500 = !rx_ck500;
      if (rx_ck500) rx_ck250 = !rx_ck250;
      // s0 to s3 change together on rx_ck250 falling
      if (rx_ck500 && !rx_ck250 && cycle >= 6) demux_out((cycle - 2) / 4 - 1);
    end
    index = 2 * cycle;
    slice(decision);
    if (index >= 0) serial[6'(index % 64)] = decision;
  endtask

  task automatic odd_clock();
    int     index;
    bit     decision;
    index = 2 * cycle + 1;
    slice(decision);
    if (index >= 0) serial[6'(index % 64)] = decision;
  endtask

  // word g holds serial bits 8g to 8g+7, moved later by the slip
  function automatic void demux_out(int group);
    int index;
    for (int j = 0; j < 8; j++) begin
      index = 8 * group + j - slip_bits;
      rx_data[j] = (index >= 0) ? serial[6'(index % 64)] : 1'b0;
    end
  endfunction

  // ---------------------------------------------------------------------------
  // Termination calibration
  // ---------------------------------------------------------------------------

  // The comparator sees ZQ on its positive input while cal_swap is low. A
  // missing ZQ resistor leaves the node at VTT through the replica.
  function automatic real zq_volts(logic [5:0] code);
    if (zq_ohm == 0.0) return params.vtt;
    return params.vtt + (params.vdd - params.vtt) * params.rep_ohm[code] / (params.rep_ohm[code] + zq_ohm);
  endfunction

  initial cal_out = 1'b0;

  always @(posedge cal_clk) if (params != null) begin
    real difference;
    assert (!$isunknown({term_code, cal_swap})) else $error("calibration inputs unknown at cal_clk");
    difference = zq_volts(term_code) - 0.5 * (params.vdd + params.vtt);
    if (cal_swap) difference = -difference;
    cal_out <= (difference - params.cal_offset_mv * 1.0e-3 > 0.0);
  end

  // ---------------------------------------------------------------------------
  // Error count by code point, for the training trace
  // ---------------------------------------------------------------------------

  int   trace_fd = 0;
  int   point_samples;
  int   point_errors;
  logic [4:0] point_vref;
  logic [5:0] point_delay;

  // The bit under a sample is the launched bit whose far-pad span holds it.
  function automatic void count_error(real instant, bit decision);
    real at_driver;
    int  n;
    at_driver = instant - arrival_ps;
    for (n = launches - 1; n >= 0 && n >= launches - History; n--)
      if (launch_time[slot(n)] <= at_driver) break;
    if (n < 0 || n < launches - History || at_driver >= launch_time[slot(n)] + params.ui_ps) begin
      $error("sample at %0.1f ps lies in no launched bit", instant);
      return;
    end
    assert (launch_enable[slot(n)])
      else $error("sample at %0.1f ps lies in a bit that the writer does not drive", instant);
    point_samples++;
    if (decision != launch_bit[slot(n)]) point_errors++;
  endfunction

  function automatic void trace_point();
    if (trace_fd != 0 && point_samples > 0)
      $fdisplay(trace_fd, "%0d %0d %0d %0d", point_vref, point_delay, point_samples, point_errors);
    point_samples = 0;
    point_errors  = 0;
    point_vref    = vref_code;
    point_delay   = delay_code;
  endfunction

  initial begin
    point_samples = 0;
    point_errors  = 0;
    #1;
    if (trace_path != "") begin
      @(posedge ck250);
      trace_fd = $fopen(trace_path, "w");
      if (trace_fd == 0) $fatal(1, "cannot write %s", trace_path);
      $fdisplay(trace_fd, "# vref_code delay_code samples errors");
    end
  end

  always @(vref_code or delay_code) trace_point();

  final trace_point();

  // ---------------------------------------------------------------------------
  // Far DQ pad on a fine grid
  // ---------------------------------------------------------------------------

  // Both files open at the first CK250 edge, so a model whose writer is never
  // clocked leaves them to the one that is.
  initial begin
    int  fd;
    real grid;
    #1;
    if (wave_path != "") begin
      @(posedge ck250);
      fd = $fopen(wave_path, "w");
      if (fd == 0) $fatal(1, "cannot write %s", wave_path);
      grid = (params.step_dt_ps < 5.0) ? params.step_dt_ps : 5.0;
      $fdisplay(fd, "time v(dq)");
      forever begin
        $fdisplay(fd, "%.6e %.6f", $realtime * 1.0e-12, dq_line_far.at($realtime));
        #(grid);
      end
    end
  end

endmodule

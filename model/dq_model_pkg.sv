// =============================================================================
// dq_model_pkg.sv   Parameter set and channel of the lane model
// =============================================================================

`timescale 1ps/1fs

package dq_model_pkg;

  // ---------------------------------------------------------------------------
  // Parameter file
  // ---------------------------------------------------------------------------

  class dq_params;

    string corner;
    real   vdd;
    real   vtt;
    real   ui_ps;
    real   drv_ohm;
    real   drv_up_v[6];            // 5 to 10 legs
    real   drv_dn_v[6];
    real   step_dt_ps;
    real   step[$];
    real   term_ohm[64];
    real   rep_ohm[64];
    real   cal_offset_mv;
    real   vref_v[32];
    real   slicer_offset_mv;
    real   slicer_noise_mv;
    real   aperture_ps;
    real   strobe_path_ps[64];
    real   tx_latency_ps;

    local string path;
    local int    number;

    function new(string path);
      int    fd;
      int    index;
      string line;
      string words[$];
      string names[18] = '{"corner", "vdd", "vtt", "ui_ps", "drv_ohm", "drv_up_v", "drv_dn_v",
                           "step_dt_ps", "step", "term_ohm", "rep_ohm", "cal_offset_mv", "vref_v",
                           "slicer_offset_mv", "slicer_noise_mv", "aperture_ps", "strobe_path_ps",
                           "tx_latency_ps"};
      this.path = path;
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "cannot read the parameter file %s", path);

      index = 0;
      number = 0;
      while ($fgets(line, fd) > 0) begin
        number++;
        split(line, words);
        if (words.size() == 0) continue;
        if (index == 18) fail($sformatf("'%s' after the last parameter", words[0]));
        if (words[0] != names[index])
          fail($sformatf("'%s' where '%s' is expected", words[0], names[index]));
        words.pop_front();
        store(names[index], words);
        index++;
      end
      $fclose(fd);
      if (index != 18) fail($sformatf("'%s' and what follows are missing", names[index]));
      check();
    endfunction

    // checks
    local function void fail(string why);
      $fatal(1, "%s line %0d: %s", path, number, why);
    endfunction

    local function void check();
      if (!(vdd > 0.0 && vtt > 0.0 && vtt < vdd)) fail("vdd and vtt out of order");
      if (ui_ps != 500.0) fail("ui_ps must be 500");
      if (!(drv_ohm > 0.0 && step_dt_ps > 0.0)) fail("drv_ohm and step_dt_ps must be positive");
      if (step.size() < 2) fail("the step table holds fewer than two points");
      if (!(aperture_ps >= 0.0 && aperture_ps < ui_ps)) fail("the aperture lies outside one UI");
      if (!(slicer_noise_mv >= 0.0)) fail("negative slicer noise");
      foreach (term_ohm[code]) if (!(term_ohm[code] > 0.0 && rep_ohm[code] > 0.0)) fail("a resistance is not positive");
      foreach (strobe_path_ps[code]) if (!(strobe_path_ps[code] > 0.0)) fail("a strobe delay is not positive");
      for (int legs = 1; legs < 6; legs++)
        if (!(drv_up_v[legs] >= drv_up_v[legs - 1] && drv_dn_v[legs] <= drv_dn_v[legs - 1]))
          fail("driver levels do not spread with the leg count");
    endfunction

    // whitespace split, comments dropped
    local function void split(string line, ref string words[$]);
      string word;
      byte   c;
      words.delete();
      word = "";
      for (int k = 0; k < line.len(); k++) begin
        c = line.getc(k);
        if (c == "#") break;
        if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
          if (word.len() > 0) words.push_back(word);
          word = "";
        end else word = {word, string'(c)};
      end
      if (word.len() > 0) words.push_back(word);
    endfunction

    local function real number_of(string word);
      byte c;
      bit  digit;
      digit = 0;
      for (int k = 0; k < word.len(); k++) begin
        c = word.getc(k);
        if (c >= "0" && c <= "9") digit = 1;
        else if (!(c == "." || c == "-" || c == "+" || c == "e" || c == "E"))
          fail($sformatf("'%s' is not a number", word));
      end
      if (!digit) fail($sformatf("'%s' is not a number", word));
      return word.atoreal();
    endfunction

    local function void values(string words[$], int count, ref real into[$]);
      if (count > 0 && words.size() != count)
        fail($sformatf("%0d values where %0d are expected", words.size(), count));
      into.delete();
      foreach (words[k]) into.push_back(number_of(words[k]));
    endfunction

    local function void store(string name, string words[$]);
      real list[$];
      if (name == "corner") begin
        if (words.size() != 1) fail("the corner is one word");
        corner = words[0];
        return;
      end
      case (name)
        "drv_up_v", "drv_dn_v":                values(words, 6, list);
        "step":                                values(words, 0, list);
        "term_ohm", "rep_ohm", "strobe_path_ps": values(words, 64, list);
        "vref_v":                              values(words, 32, list);
        default:                               values(words, 1, list);
      endcase
      case (name)
        "vdd":              vdd              = list[0];
        "vtt":              vtt              = list[0];
        "ui_ps":            ui_ps            = list[0];
        "drv_ohm":          drv_ohm          = list[0];
        "drv_up_v":         foreach (drv_up_v[k]) drv_up_v[k] = list[k];
        "drv_dn_v":         foreach (drv_dn_v[k]) drv_dn_v[k] = list[k];
        "step_dt_ps":       step_dt_ps       = list[0];
        "step":             step             = list;
        "term_ohm":         foreach (term_ohm[k]) term_ohm[k] = list[k];
        "rep_ohm":          foreach (rep_ohm[k]) rep_ohm[k] = list[k];
        "cal_offset_mv":    cal_offset_mv    = list[0];
        "vref_v":           foreach (vref_v[k]) vref_v[k] = list[k];
        "slicer_offset_mv": slicer_offset_mv = list[0];
        "slicer_noise_mv":  slicer_noise_mv  = list[0];
        "aperture_ps":      aperture_ps      = list[0];
        "strobe_path_ps":   foreach (strobe_path_ps[k]) strobe_path_ps[k] = list[k];
        "tx_latency_ps":    tx_latency_ps    = list[0];
        default:            fail({"no slot for ", name});
      endcase
    endfunction

  endclass

  // ---------------------------------------------------------------------------
  // Driver and channel as a sum of steps
  // ---------------------------------------------------------------------------

  // The far pad is VTT plus every change of the equivalent source times the
  // step response from the instant of that change. Changes older than the
  // table are folded into a settled sum, so the line must never be read more
  // than Lookback before the latest time it was read at.
  class dq_line;

    localparam int  Events   = 256;
    localparam int  Points   = 16384;
    localparam real Lookback = 1000.0;
    localparam real Recent   = 4000.0;   // changes summed at every estimate
    localparam real Reach    = 500.0;    // longest estimate after a hold
    localparam real Rounding = 1.0e-9;

    // fixed arrays, because a queue is many times slower to index
    local real step[Points];
    local int  points;
    local real dt;
    local real span;
    local real settled;
    local real vtt;
    local real times[Events];
    local real deltas[Events];
    local int  first;
    local int  count;
    local real latest;
    local real spread[Points];
    local real held;
    local real held_at;
    local int  held_slot;
    local int  held_index;
    local int  dropped;

    real level;                    // equivalent source now
    real last_change;
    real margin;                   // bound on estimate() against at()

    function new(dq_params params);
      if (params.step.size() > Points) $fatal(1, "the step table holds more than %0d points", Points);
      points = params.step.size();
      foreach (params.step[k]) step[k] = params.step[k];
      dt          = params.step_dt_ps;
      span        = dt * (points - 1);
      vtt         = params.vtt;
      level       = params.vtt;
      settled     = 0.0;
      first       = 0;
      count       = 0;
      latest      = 0.0;
      last_change = -1.0e30;
      dropped     = 0;
      held_at     = -1.0e30;
      margin      = 0.0;

      // step spread over one reach from each point, with a point of slack for
      // rounding of the index and of the reach at each end
      for (int j = 0; j < points; j++) begin
        real low, high;
        low  = step[j];
        high = step[j];
        for (int i = j - 1; i <= j + $rtoi(Reach / dt) + 3; i++)
          if (i >= 0 && i < points) begin
            if (step[i] < low)  low  = step[i];
            if (step[i] > high) high = step[i];
          end
        spread[j] = high - low;
      end
    endfunction

    // step response at time t after the change
    function real response(real t);
      real position;
      int  k;
      if (t <= 0.0) return 0.0;
      if (t >= span) return step[points - 1];
      position = t / dt;
      k = $rtoi(position);
      return step[k] + (position - k) * (step[k + 1] - step[k]);
    endfunction

    // 50% point of the step, the flight time of a bit
    function real arrival();
      real half;
      half = 0.5 * step[points - 1];
      for (int k = 1; k < points; k++)
        if (step[k] >= half) return dt * (k - 1 + (half - step[k - 1]) / (step[k] - step[k - 1]));
      return span;
    endfunction

    function real length();
      return span;
    endfunction

    function bit drive(real t, real volts);
      if (volts == level) return 0;
      if (count == Events) $fatal(1, "the channel holds more than %0d changes within its step table", Events);
      if (count > 0 && t < times[(first + count - 1) % Events]) $fatal(1, "channel changes out of order");
      times[(first + count) % Events]  = t;
      deltas[(first + count) % Events] = volts - level;
      count++;
      level = volts;
      last_change = t;
      return 1;
    endfunction

    // far pad voltage at time t
    function real at(real t);
      real sum;
      int  slot;
      if (t < latest - Lookback) $fatal(1, "the channel is read at %0.1f ps, before %0.1f ps", t, latest - Lookback);
      if (t > latest) latest = t;
      while (count > 0 && latest - times[first] > span + Lookback) begin
        settled += deltas[first] * step[points - 1];
        first = (first + 1) % Events;
        count--;
        dropped++;
      end
      sum  = vtt + settled;
      slot = first;
      for (int k = 0; k < count; k++) begin
        sum += deltas[slot] * response(t - times[slot]);
        slot = (slot == Events - 1) ? 0 : slot + 1;
      end
      return sum;
    endfunction

    // Changes older than Recent at t are frozen at their sum there, and their
    // spread over one reach bounds the error. Settled changes are never folded
    // here, so at() returns the same sums whether estimates are taken or not.
    local function void hold(real t);
      real age;
      int  k;
      held_at = t;
      held    = vtt + settled;
      margin  = Rounding;
      held_slot = first;
      for (k = 0; k < count; k++) begin
        age = t - times[held_slot];
        if (age < Recent) break;
        held   += deltas[held_slot] * response(age);
        margin += ((deltas[held_slot] < 0.0) ? -deltas[held_slot] : deltas[held_slot])
                  * spread[(age >= span) ? points - 1 : $rtoi(age / dt)];
        held_slot = (held_slot == Events - 1) ? 0 : held_slot + 1;
      end
      held_index = dropped + k;
    endfunction

    // far pad voltage within margin, held again once t leaves the reach
    function real estimate(real t);
      real sum;
      int  slot;
      if (t < held_at || t > held_at + Reach) hold(t);
      if (held_index < dropped) $fatal(1, "a held change has settled");
      sum  = held;
      slot = held_slot;
      for (int k = held_index; k < dropped + count; k++) begin
        sum += deltas[slot] * response(t - times[slot]);
        slot = (slot == Events - 1) ? 0 : slot + 1;
      end
      return sum;
    endfunction

    // nothing moves once the last change is older than the table
    function bit quiet(real t);
      return (t - last_change > span);
    endfunction

  endclass

endpackage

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
    real   step[$];                // at step_codes[1], nearest 50 ohm
    int    step_codes[3];
    real   step_lower[$];          // at step_codes[0]
    real   step_upper[$];          // at step_codes[2]
    real   term_ohm[64];
    real   rep_ohm[64];
    real   cal_offset_mv;
    real   cal_sigma_mv;
    real   vref_v[32];
    real   vref_tau_ps;
    real   slicer_offset_mv;
    real   slicer_noise_mv;
    real   aperture_ps;
    real   strobe_path_ps[64];     // rising DQS edge to rx_ck
    real   strobe_fall_ps[64];     // falling DQS edge to rx_ck_b
    real   tx_latency_ps;

    local string path;
    local int    number;

    localparam int Count = 24;
    local string names[Count] = '{"corner", "vdd", "vtt", "ui_ps", "drv_ohm", "drv_up_v", "drv_dn_v",
                                  "step_dt_ps", "step", "step_codes", "step_lower", "step_upper",
                                  "term_ohm", "rep_ohm", "cal_offset_mv", "cal_sigma_mv", "vref_v",
                                  "vref_tau_ps", "slicer_offset_mv", "slicer_noise_mv", "aperture_ps",
                                  "strobe_path_ps", "strobe_fall_ps", "tx_latency_ps"};

    // Parameters are read by key, each exactly once, in any order.
    function new(string path);
      int    fd;
      bit    found;
      string line;
      string words[$];
      bit    seen[string];
      this.path = path;
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "cannot read the parameter file %s", path);

      number = 0;
      while ($fgets(line, fd) > 0) begin
        number++;
        split(line, words);
        if (words.size() == 0) continue;
        found = 0;
        foreach (names[k]) if (names[k] == words[0]) found = 1;
        if (!found) fail($sformatf("unknown parameter '%s'", words[0]));
        if (seen.exists(words[0])) fail($sformatf("'%s' given twice", words[0]));
        seen[words[0]] = 1;
        store(words[0], words[1:$]);
      end
      $fclose(fd);
      foreach (names[k]) if (!seen.exists(names[k])) fail($sformatf("'%s' is missing", names[k]));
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
      if (step_lower.size() != step.size() || step_upper.size() != step.size())
        fail("the step tables differ in length");
      if (!(0 <= step_codes[0] && step_codes[0] < step_codes[1] && step_codes[1] < step_codes[2] && step_codes[2] <= 63))
        fail("step_codes are not three rising trim codes");
      if (!(vref_tau_ps > 0.0)) fail("vref_tau_ps must be positive");
      if (!(cal_sigma_mv >= 0.0)) fail("negative comparator sigma");
      if (!(aperture_ps >= 0.0 && aperture_ps < ui_ps)) fail("the aperture lies outside one UI");
      if (!(slicer_noise_mv >= 0.0)) fail("negative slicer noise");
      foreach (term_ohm[code]) if (!(term_ohm[code] > 0.0 && rep_ohm[code] > 0.0)) fail("a resistance is not positive");
      foreach (strobe_path_ps[code])
        if (!(strobe_path_ps[code] > 0.0 && strobe_fall_ps[code] > 0.0)) fail("a strobe delay is not positive");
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
      if (count == 0 && words.size() < 2)
        fail($sformatf("%0d values where two or more are expected", words.size()));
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
        "drv_up_v", "drv_dn_v":                                  values(words, 6, list);
        "step", "step_lower", "step_upper":                      values(words, 0, list);
        "step_codes":                                            values(words, 3, list);
        "term_ohm", "rep_ohm", "strobe_path_ps", "strobe_fall_ps": values(words, 64, list);
        "vref_v":                                                values(words, 32, list);
        default:                                                 values(words, 1, list);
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
        "step_codes":       foreach (step_codes[k]) step_codes[k] = code_of(list[k]);
        "step_lower":       step_lower       = list;
        "step_upper":       step_upper       = list;
        "term_ohm":         foreach (term_ohm[k]) term_ohm[k] = list[k];
        "rep_ohm":          foreach (rep_ohm[k]) rep_ohm[k] = list[k];
        "cal_offset_mv":    cal_offset_mv    = list[0];
        "cal_sigma_mv":     cal_sigma_mv     = list[0];
        "vref_v":           foreach (vref_v[k]) vref_v[k] = list[k];
        "vref_tau_ps":      vref_tau_ps      = list[0];
        "slicer_offset_mv": slicer_offset_mv = list[0];
        "slicer_noise_mv":  slicer_noise_mv  = list[0];
        "aperture_ps":      aperture_ps      = list[0];
        "strobe_path_ps":   foreach (strobe_path_ps[k]) strobe_path_ps[k] = list[k];
        "strobe_fall_ps":   foreach (strobe_fall_ps[k]) strobe_fall_ps[k] = list[k];
        "tx_latency_ps":    tx_latency_ps    = list[0];
        default:            fail({"no slot for ", name});
      endcase
    endfunction

    local function int code_of(real value);
      if (value != $floor(value) || value < 0.0 || value > 63.0)
        fail($sformatf("%0g is not a termination code", value));
      return $rtoi(value);
    endfunction

    // Step table at a termination code, interpolated in the termination's
    // conductance between the middle table and the outer one on the code's
    // side, and extrapolated beyond the outer codes.
    function void step_at(int code, ref real response[$]);
      real weight, g_first, g_second;
      int  first, second;
      if (code <= step_codes[1]) begin first = step_codes[0]; second = step_codes[1]; end
      else                       begin first = step_codes[1]; second = step_codes[2]; end
      g_first  = 1.0 / term_ohm[first];
      g_second = 1.0 / term_ohm[second];
      if (g_second == g_first) $fatal(1, "%s: step codes %0d and %0d have one termination", path, first, second);
      weight = (1.0 / term_ohm[code] - g_first) / (g_second - g_first);
      response.delete();
      for (int k = 0; k < step.size(); k++)
        if (code <= step_codes[1]) response.push_back(step_lower[k] + weight * (step[k] - step_lower[k]));
        else                       response.push_back(step[k] + weight * (step_upper[k] - step[k]));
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
    local real settled;            // sum of the changes older than the table
    local real vtt;
    local real times[Events];
    local real deltas[Events];
    local int  first;
    local int  count;
    local real latest;
    local real spread[Points];
    local bit  spread_due;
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
      points      = params.step.size();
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
      margin      = 0.0;
      use_table(params.step);
    endfunction

    // A new far-end termination changes the response of every change,
    // settled or in flight, from the instant it is taken.
    function void use_table(real values[$]);
      if (values.size() != points) $fatal(1, "a step table of %0d points where %0d are expected", values.size(), points);
      foreach (values[k]) step[k] = values[k];
      held_at    = -1.0e30;
      spread_due = 1;
    endfunction

    // Step spread over one reach from each point, with a point of slack for
    // rounding of the index and of the reach at each end. Only estimates
    // need it, so it waits for the first hold after a new table.
    local function void find_spread();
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
      spread_due = 0;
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
        settled += deltas[first];
        first = (first + 1) % Events;
        count--;
        dropped++;
      end
      sum  = vtt + settled * step[points - 1];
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
      if (spread_due) find_spread();
      held_at = t;
      held    = vtt + settled * step[points - 1];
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

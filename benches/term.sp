rx_term resistance and pad capacitance against code
* ==============================================================================
* term.sp   Termination resistance and pad capacitance
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/rx_term.spice

.param vtt = {vdd/2}

* supplies
vdd vdd 0 {vdd}
vtt vtt 0 {vtt}

* static codes
vodt odt_en 0 {vdd}
vb0  t0     0 0
vb1  t1     0 0
vb2  t2     0 0
vb3  t3     0 0
vb4  t4     0 0
vb5  t5     0 0

* pad forced by the tester
vpad pad 0 dc {vtt} ac 1

xdut pad vtt odt_en t0 t1 t2 t3 t4 t5 vdd 0 rx_term

.control
set num_threads = 1
op
let supply_op = v(vdd)
let mid_op = v(vtt)
set operating = $curplot
setplot new
set store = $curplot
let supply = {$operating}.supply_op
let mid = {$operating}.mid_op
let r_vtt = vector(64)
let r_lo = vector(64)
let r_hi = vector(64)

* ------------------------------------------------------------------------------
* Resistance at VTT and chords to VTT +- 0.3 V
* ------------------------------------------------------------------------------

let k = 0
while k < 64
  let bits = k
  let n = 0
  while n < 6
    let level = supply * (bits - 2 * floor(bits / 2))
    if n = 0
      alter vb0 dc = $&level
    end
    if n = 1
      alter vb1 dc = $&level
    end
    if n = 2
      alter vb2 dc = $&level
    end
    if n = 3
      alter vb3 dc = $&level
    end
    if n = 4
      alter vb4 dc = $&level
    end
    if n = 5
      alter vb5 dc = $&level
    end
    let bits = floor(bits / 2)
    let n = n + 1
  end

  let vlo = mid - 0.3
  let vhi = mid + 0.3
  dc vpad $&vlo $&vhi 0.005
  let current = -i(vpad)
  set sweep = $curplot
  setplot $store
  let current_lo = {$sweep}.current[0]
  let current_minus = {$sweep}.current[59]
  let current_plus = {$sweep}.current[61]
  let current_hi = {$sweep}.current[120]
  destroy $sweep

  let r_vtt[k] = 0.01 / (current_plus - current_minus)
  let r_lo[k] = -0.3 / current_lo
  let r_hi[k] = 0.3 / current_hi
  let k = k + 1
end

* code table
echo "code  r_vtt  r_lo  r_hi (ohm)"
let k = 0
while k < 64
  let a = r_vtt[k]
  let b = r_lo[k]
  let c = r_hi[k]
  echo "$&k  $&a  $&b  $&c"
  let k = k + 1
end

* codes nearest 50, 45 and 55 ohm
let best = 0
let best45 = 0
let best55 = 0
let k = 1
while k < 64
  if abs(r_vtt[k] - 50) < abs(r_vtt[best] - 50)
    let best = k
  end
  if abs(r_vtt[k] - 45) < abs(r_vtt[best45] - 45)
    let best45 = k
  end
  if abs(r_vtt[k] - 55) < abs(r_vtt[best55] - 55)
    let best55 = k
  end
  let k = k + 1
end

let term_r0_ohm = r_vtt[0]
let term_r63_ohm = r_vtt[63]
let term_code = best
let term_vtt_ohm = r_vtt[best]
let term_chord_lo_ohm = r_lo[best]
let term_chord_hi_ohm = r_hi[best]
let term_spare_lo = best
let term_spare_hi = 63 - best
let term_code_45 = best45
let term_ohm_45 = r_vtt[best45]
let term_code_55 = best55
let term_ohm_55 = r_vtt[best55]

* largest step, as a share of R, over the codes from 45 to 55 ohm
let step_max = 0
let k = best55
while k < best45
  let step = (r_vtt[k] - r_vtt[k + 1]) / r_vtt[k + 1]
  if step > step_max
    let step_max = step
  end
  let k = k + 1
end
let term_lsb_pct = 100 * step_max

print term_r0_ohm term_r63_ohm
print term_code term_vtt_ohm term_chord_lo_ohm term_chord_hi_ohm
print term_spare_lo term_spare_hi term_lsb_pct
print term_code_45 term_ohm_45 term_code_55 term_ohm_55

* ------------------------------------------------------------------------------
* Thevenin offset and static current at the calibrated code
* ------------------------------------------------------------------------------

let bits = best
let n = 0
while n < 6
  let level = supply * (bits - 2 * floor(bits / 2))
  if n = 0
    alter vb0 dc = $&level
  end
  if n = 1
    alter vb1 dc = $&level
  end
  if n = 2
    alter vb2 dc = $&level
  end
  if n = 3
    alter vb3 dc = $&level
  end
  if n = 4
    alter vb4 dc = $&level
  end
  if n = 5
    alter vb5 dc = $&level
  end
  let bits = floor(bits / 2)
  let n = n + 1
end
alter vpad dc = $&mid
op
set point = $curplot
setplot $store
let term_vth_offset_mv = 1e3 * {$point}.vpad#branch * term_vtt_ohm
let term_static_vdd_ma = -1e3 * {$point}.vdd#branch
let term_static_vtt_ma = -1e3 * {$point}.vtt#branch
let term_static_pj_per_bit = 1e12 * (supply * term_static_vdd_ma + mid * term_static_vtt_ma) * 1e-3 * 500e-12
print term_vth_offset_mv term_static_vdd_ma term_static_vtt_ma term_static_pj_per_bit

* ------------------------------------------------------------------------------
* Pad capacitance at the calibrated code and with every trim leg off
* ------------------------------------------------------------------------------

ac lin 11 1e9 2e9
let admittance = -i(vpad)
let cap = imag(admittance) / (2 * pi * frequency)
set sweep = $curplot
setplot $store
let term_pad_cap_cal_1g_ff = 1e15 * {$sweep}.cap[0]
let term_pad_cap_cal_2g_ff = 1e15 * {$sweep}.cap[10]

alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
alter vb5 dc = 0
ac lin 11 1e9 2e9
let admittance = -i(vpad)
let cap = imag(admittance) / (2 * pi * frequency)
set sweep = $curplot
setplot $store
let term_pad_cap_1g_ff = 1e15 * {$sweep}.cap[0]
let term_pad_cap_2g_ff = 1e15 * {$sweep}.cap[10]
print term_pad_cap_cal_1g_ff term_pad_cap_cal_2g_ff term_pad_cap_1g_ff term_pad_cap_2g_ff

* ------------------------------------------------------------------------------
* CPU time
* ------------------------------------------------------------------------------

* rusage reports wall time in this build, so the CPU time is read from the
* record of the ngspice process, the parent of the shell.
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); t = open('/proc/%s/stat' % s[1]).read().rsplit(')', 1)[1].split(); print('cpu_s = %.1f' % ((int(t[11]) + int(t[12])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end

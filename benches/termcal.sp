rx_termcal comparator decision against code
* ==============================================================================
* termcal.sp   Calibration flip codes and comparator offset
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/rx_termcal.spice
.include ../circuits/rx_term.spice

.param vtt   = {vdd/2}
.param step  = 176n     $ one calibration step of the logic, 22 word clocks of 8 ns
.param clock = 8n
.csparam step  = {step}
.csparam clock = {clock}
.csparam span  = {64*step}

* supplies
vdd vdd 0 {vdd}
vtt vtt 0 {vtt}

* ZQ resistor on the board, 200 ohm 0.1 %
rzq vdd zq 200
czq zq  0  200f    $ ZQ pad

* code counter, one code a step
vb0 s0 0 pulse(0 {vdd} {1*step}  100p 100p {1*step-100p}  {2*step})
vb1 s1 0 pulse(0 {vdd} {2*step}  100p 100p {2*step-100p}  {4*step})
vb2 s2 0 pulse(0 {vdd} {4*step}  100p 100p {4*step-100p}  {8*step})
vb3 s3 0 pulse(0 {vdd} {8*step}  100p 100p {8*step-100p}  {16*step})
vb4 s4 0 pulse(0 {vdd} {16*step} 100p 100p {16*step-100p} {32*step})
vb5 s5 0 pulse(0 {vdd} {32*step} 100p 100p {32*step-100p} {64*step})

* counter inverted while down is high, so the code runs from 63 to 0
vdown down 0 0
bc0 c0 0 v = v(down) + v(s0) * (1 - 2 * v(down) / {vdd})
bc1 c1 0 v = v(down) + v(s1) * (1 - 2 * v(down) / {vdd})
bc2 c2 0 v = v(down) + v(s2) * (1 - 2 * v(down) / {vdd})
bc3 c3 0 v = v(down) + v(s3) * (1 - 2 * v(down) / {vdd})
bc4 c4 0 v = v(down) + v(s4) * (1 - 2 * v(down) / {vdd})
bc5 c5 0 v = v(down) + v(s5) * (1 - 2 * v(down) / {vdd})
rb0 c0 t0 50
rb1 c1 t1 50
rb2 c2 t2 50
rb3 c3 t3 50
rb4 c4 t4 50
rb5 c5 t5 50

* The logic raises cal_clk 17 word clocks after the code and drops it two
* later. Its synchroniser samples cal_out one clock after that.
vclk sclk 0 pulse(0 {vdd} {17*clock} 100p 100p {2*clock-100p} {step})
rclk sclk cal_clk 50
vswap swap 0 0
rswap swap cal_swap 50

xdut zq vtt t0 t1 t2 t3 t4 t5 cal_clk cal_swap cal_out vdd 0 rx_termcal

* ZQ forced for the offset search, disconnected until then. The searched
* level is mirrored about the reference's mid-point while cal_swap is high,
* so both passes search the comparator's own input difference.
.param middle = {0.75*vdd}
vlevel level 0 pwl(0 {middle} 1 {middle})
bforce force 0 v = {middle} + (v(level) - {middle}) * (1 - 2 * v(swap) / {vdd})
rforce force zq 1e12

* termination set to the mean flip code, pad forced near VTT
vodt odt_en 0 {vdd}
vm0  m0     0 0
vm1  m1     0 0
vm2  m2     0 0
vm3  m3     0 0
vm4  m4     0 0
vm5  m5     0 0
vpad pad 0 {vtt}
xterm pad vtt odt_en m0 m1 m2 m3 m4 m5 vdd 0 rx_term

.control
set num_threads = 1
op
let supply_op = v(vdd)
let mid_op = v(vtt)
let middle_op = (v(vdd) + v(vtt)) / 2
set operating = $curplot
setplot new
set store = $curplot
let supply = {$operating}.supply_op
let mid = {$operating}.mid_op
let mid_level = {$operating}.middle_op
let half = supply / 2
let first_side = vector(2)
let flips = vector(4)
let decide = vector(4)
let strays = 0

* ------------------------------------------------------------------------------
* Decisions up and down the codes, swap low then high
* ------------------------------------------------------------------------------

* Each sweep is linearized on the word clock, and every decision is read at
* the synchroniser's sampling edge, word clock 20 of its step. The time step
* is held to 2 ns, because longer steps let trapezoidal ringing through the
* clock edges and gave false decisions.
let run = 0
while run < 4
  let swap = floor(run / 2)
  let downward = run - 2 * swap
  let swap_level = supply * swap
  let down_level = supply * downward
  alter vswap dc = $&swap_level
  alter vdown dc = $&down_level
  save cal_out cal_clk
  tran $&clock $&span 0 2n
  set sweep = $curplot
  linearize cal_out
  set sampled = $curplot
  setplot $store
  let samples = {$sampled}.cal_out
  destroy $sampled

  * first step off the side where the sweep began, and strays back to it
  let first = -1
  let k = 0
  while k < 64
    let decision = samples[22 * k + 20] - half
    if k = 0
      if downward = 0
        let first_side[swap] = decision
      end
      let side = first_side[swap]
    end
    let turned = downward
    if decision * side < 0
      let turned = 1 - downward
    end
    if first < 0
      if turned = 1
        let first = k
      end
    else
      if turned = 0
        let strays = strays + 1
      end
    end
    let k = k + 1
  end

  * flip code, one above the last code on the side of code 0
  if downward = 0
    let flips[run] = 64
    if first > 0
      let flips[run] = first
    end
  else
    let flips[run] = 0
    if first >= 0
      let flips[run] = 64 - first
    end
  end

  * decision time from cal_clk to cal_out at the step of the flip
  let decide[run] = -1
  if first > 0
    let delay = first * step
    let level = half
    setplot $sweep
    let delay = {$store}.delay
    let level = {$store}.level
    meas tran decision trig v(cal_clk) val=$&level rise=1 td=$&delay targ v(cal_out) val=$&level cross=1 td=$&delay
    setplot $store
    let decide[run] = {$sweep}.decision
  end
  destroy $sweep
  let run = run + 1
end

let cal_flip_code = flips[0]
let cal_flip_fall_code = flips[1]
let cal_flip_swap_code = flips[2]
let cal_flip_swap_fall_code = flips[3]
let cal_hysteresis_code = flips[1] - flips[0]
let cal_hysteresis_swap_code = flips[3] - flips[2]
let cal_stray_decisions = strays
print cal_flip_code cal_flip_fall_code cal_flip_swap_code cal_flip_swap_fall_code
print cal_hysteresis_code cal_hysteresis_swap_code cal_stray_decisions

* The logic times out where a rising sweep never flips, so no mean is given.
let cal_mean_code = floor((flips[0] + flips[2] + 1) / 2)
let calibrated = 0
if flips[0] < 64
  if flips[2] < 64
    let calibrated = 1
    print cal_mean_code
  end
end
if vecmin(decide) > 0
  let cal_decision_ns = vecmax(decide) * 1e9
  print cal_decision_ns
end

* ------------------------------------------------------------------------------
* rx_term at the mean code
* ------------------------------------------------------------------------------

delete all
let bits = cal_mean_code
let n = 0
while n < 6
  let level = supply * (bits - 2 * floor(bits / 2))
  if n = 0
    alter vm0 dc = $&level
  end
  if n = 1
    alter vm1 dc = $&level
  end
  if n = 2
    alter vm2 dc = $&level
  end
  if n = 3
    alter vm3 dc = $&level
  end
  if n = 4
    alter vm4 dc = $&level
  end
  if n = 5
    alter vm5 dc = $&level
  end
  let bits = floor(bits / 2)
  let n = n + 1
end
let vlo = mid - 0.005
let vhi = mid + 0.005
dc vpad $&vlo $&vhi 0.01
set term_run = $curplot
setplot $store
let current = {$term_run}.vpad#branch
let cal_term_ohm = 0.01 / (current[0] - current[1])
if calibrated = 1
  print cal_term_ohm
end

* ------------------------------------------------------------------------------
* Comparator offset
* ------------------------------------------------------------------------------

* Each trial runs from the operating point over two decisions at the logic's
* timing: a level 204.8 mV beyond the mid-point sets the decision, then the
* trial level follows at the synchroniser's read. Trials from below and from
* above take turns, and each bisects its own bracket of +-102.4 mV in 11
* steps to 0.1 mV, first with cal_swap low, then high. The offset is the mean of
* the four flips, which the swap cancels, and the reference's error half the
* difference of the passes, which it does not.
alter rforce = 1m
let trial_read = 17 * clock + 3 * clock
let trial_end = trial_read + step
let stop = trial_end + 1n
set read_at = "$&trial_read"
set end_at = "$&trial_end"
let search_span = 102.4m
let force = 2 * search_span
let flips = vector(4)
let worst_hysteresis = 0
let misses = 0
let trial = 0
while trial < 44
  let pass = floor(trial / 22)
  if trial - 22 * pass = 0
    let swap_level = supply * pass
    alter vswap dc = $&swap_level
    let below_low = 0 - search_span
    let below_high = search_span
    let above_low = 0 - search_span
    let above_high = search_span
  end
  let above = trial - 2 * floor(trial / 2)
  let outside = 0 - force + 2 * force * above
  let level = (below_low + below_high) / 2 * (1 - above) + (above_low + above_high) / 2 * above
  let wave = vector(6)
  let wave[0] = 0
  let wave[1] = mid_level + outside
  let wave[2] = trial_read
  let wave[3] = mid_level + outside
  let wave[4] = trial_read + 10p
  let wave[5] = mid_level + level
  alter @vlevel[pwl] = wave
  save cal_out
  tran 0.1n $&stop 0 5n
  set trial_plot = $curplot
  meas tran set_out find v(cal_out) at=$read_at > /dev/null
  meas tran trial_out find v(cal_out) at=$end_at > /dev/null
  set set_value = "$&set_out"
  set trial_value = "$&trial_out"
  setplot $store
  destroy $trial_plot
  let set_one = $set_value gt half
  let one = $trial_value gt half
  if set_one ne above
    let misses = misses + 1
  end
  if above
    if one
      let above_high = level
    else
      let above_low = level
    end
  else
    if one
      let below_high = level
    else
      let below_low = level
    end
  end
  if trial - 22 * pass = 21
    let flips[2 * pass] = (below_low + below_high) / 2
    let flips[2 * pass + 1] = (above_low + above_high) / 2
    let hysteresis = abs(flips[2 * pass] - flips[2 * pass + 1])
    if hysteresis gt worst_hysteresis
      let worst_hysteresis = hysteresis
    end
  end
  let trial = trial + 1
end

* A flip outside the search or a setting level that did not set its
* decision leaves the offset unprinted.
let below_edge = vecmin(flips) le 0.1m - search_span
let above_edge = vecmax(flips) ge search_span - 0.1m
if misses + below_edge + above_edge = 0
  let cal_offset_mv = 1000 * mean(flips)
  let cal_reference_mv = 1000 * (flips[0] + flips[1] - flips[2] - flips[3]) / 4
  let cal_offset_hysteresis_mv = 1000 * worst_hysteresis
  print cal_offset_mv cal_reference_mv cal_offset_hysteresis_mv
end

* ------------------------------------------------------------------------------
* CPU time
* ------------------------------------------------------------------------------

* rusage reports wall time in this build, so the CPU time is read from the
* record of the ngspice process, the parent of the shell.
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); t = open('/proc/%s/stat' % s[1]).read().rsplit(')', 1)[1].split(); print('cpu_s = %.1f' % ((int(t[11]) + int(t[12])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end

rx_termcal comparator decision against code
* ==============================================================================
* termcal.sp   Calibration flip codes with and without swap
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
set operating = $curplot
setplot new
set store = $curplot
let supply = {$operating}.supply_op
let mid = {$operating}.mid_op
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
* CPU time
* ------------------------------------------------------------------------------

* rusage reports wall time in this build, so the CPU time is read from the
* record of the ngspice process, the parent of the shell.
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); t = open('/proc/%s/stat' % s[1]).read().rsplit(')', 1)[1].split(); print('cpu_s = %.1f' % ((int(t[11]) + int(t[12])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end

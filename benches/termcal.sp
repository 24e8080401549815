rx_termcal comparator decision against code
* ==============================================================================
* termcal.sp   Calibration flip codes with and without swap
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/rx_termcal.spice
.include ../circuits/rx_term.spice

.param vtt  = {vdd/2}
.param step = 10n

* supplies
vdd vdd 0 {vdd}
vtt vtt 0 {vtt}

* ZQ resistor on the board, 200 ohm 0.1 %
rzq vdd zq 200
czq zq  0  200f    $ ZQ pad

* code ramp, one code a step
vb0 s0 0 pulse(0 {vdd} {1*step}  100p 100p {1*step-100p}  {2*step})
vb1 s1 0 pulse(0 {vdd} {2*step}  100p 100p {2*step-100p}  {4*step})
vb2 s2 0 pulse(0 {vdd} {4*step}  100p 100p {4*step-100p}  {8*step})
vb3 s3 0 pulse(0 {vdd} {8*step}  100p 100p {8*step-100p}  {16*step})
vb4 s4 0 pulse(0 {vdd} {16*step} 100p 100p {16*step-100p} {32*step})
vb5 s5 0 pulse(0 {vdd} {32*step} 100p 100p {32*step-100p} {64*step})
rb0 s0 t0 50
rb1 s1 t1 50
rb2 s2 t2 50
rb3 s3 t3 50
rb4 s4 t4 50
rb5 s5 t5 50

* comparator clock, rising 6 ns into each step
vclk sclk 0 pulse(0 {vdd} 6n 100p 100p {step/2-100p} {step})
rclk sclk cal_clk 50
vswap swap 0 0
rswap swap cal_swap 50

xdut zq vtt t0 t1 t2 t3 t4 t5 cal_clk cal_swap cal_out vdd 0 rx_termcal

* termination set to the mean flip code, pad forced near VTT
vodt odt_en 0 {vdd}
vc0  c0     0 0
vc1  c1     0 0
vc2  c2     0 0
vc3  c3     0 0
vc4  c4     0 0
vc5  c5     0 0
vpad pad 0 {vtt}
xterm pad vtt odt_en c0 c1 c2 c3 c4 c5 vdd 0 rx_term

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
let flips = vector(2)

* ------------------------------------------------------------------------------
* Decision against code, swap low then high
* ------------------------------------------------------------------------------

let pass = 0
while pass < 2
  let swap_level = supply * pass
  alter vswap dc = $&swap_level
  tran 50p 640n
  set run = $curplot
  let threshold = {$store}.half
  let first = 64
  let k = 0
  while k < 64
    let sample_time = k * 10e-9 + 9.5e-9
    meas tran decision find v(cal_out) at=$&sample_time
    if k = 0
      let start = decision
    end
    if first = 64
      if (decision - threshold) * (start - threshold) < 0
        let first = k
      end
    end
    let k = k + 1
  end
  setplot $store
  let flips[pass] = {$run}.first
  destroy $run
  let pass = pass + 1
end

let cal_flip_code = flips[0]
let cal_flip_swap_code = flips[1]
let cal_mean_code = floor((flips[0] + flips[1] + 1) / 2)
print cal_flip_code cal_flip_swap_code cal_mean_code

* ------------------------------------------------------------------------------
* rx_term at the mean code
* ------------------------------------------------------------------------------

let bits = cal_mean_code
let n = 0
while n < 6
  let level = supply * (bits - 2 * floor(bits / 2))
  if n = 0
    alter vc0 dc = $&level
  end
  if n = 1
    alter vc1 dc = $&level
  end
  if n = 2
    alter vc2 dc = $&level
  end
  if n = 3
    alter vc3 dc = $&level
  end
  if n = 4
    alter vc4 dc = $&level
  end
  if n = 5
    alter vc5 dc = $&level
  end
  let bits = floor(bits / 2)
  let n = n + 1
end
let vlo = mid - 0.005
let vhi = mid + 0.005
dc vpad $&vlo $&vhi 0.01
let cal_term_ohm = 0.01 / (i(vpad)[0] - i(vpad)[1])
print cal_term_ohm
.endc
.end

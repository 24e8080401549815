Slicer input offset
* ==============================================================================
* slicer.sp   Slicer input offset by a slow input ramp
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/rx_slicer.spice

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

vdd     vdd     0  {vdd}
vss     vss     0  0

vclk    clk_src 0  pulse(0 {vdd} 2n 100p 100p 400p 1n)
rclk    clk_src clk 50

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* The ladder tap is taken as 5 kohm, a quarter of a 12 kohm ladder plus its
* select switches, decoupled by the 2 pF of the ladder output.
vref    ref_src 0  {vdd/2}
rref    ref_src inn 5k
cref    inn     0  2p

* The ramp rises 1 mV per clock cycle after a flat lead and falls back, so the
* flip is read to 1 mV in each direction and any hysteresis shows. Its middle,
* half span, rise time and lead are altered between the passes below.
.param ramp_mid  = {vdd/2}
.param ramp_half = 80m
.param ramp_time = 160n
.param ramp_lead = 3n
vin     in_src  0  pwl(0 {ramp_mid-ramp_half} {ramp_lead} {ramp_mid-ramp_half}
+                      {ramp_lead+ramp_time} {ramp_mid+ramp_half} {ramp_lead+ramp_time+5n} {ramp_mid+ramp_half}
+                      {ramp_lead+2*ramp_time+5n} {ramp_mid-ramp_half})
rin     in_src  inp 50

* ------------------------------------------------------------------------------
* Slicer and its loads
* ------------------------------------------------------------------------------

xdut    inp inn clk q qb vdd vss rx_slicer

* load estimates until the demux input is placed here
cq      q       vss 6f    $ demux latch input 2 fF and 20 um of met2
cqb     qb      vss 6f    $ same as q

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Coarse pass
* ------------------------------------------------------------------------------

* The whole range at 8 mV a cycle, upward only, places the fine pass.
alterparam ramp_time = 20n
reset
tran 50p 24n
let half = vdd[0]/2
set full = 1
meas tran coarse_start find v(q) at=3n
meas tran coarse_high max v(q) from=3n to=24n
if coarse_start < half and coarse_high > half
  meas tran t_coarse when v(q)=half rise=1 from=3n
  let edge_coarse = 2n + 50p + floor((t_coarse - 2n - 50p)/1n)*1n
  meas tran p_coarse find v(inp) at=$&edge_coarse
  let fine_mid = half + floor((p_coarse - 4m - half)/1m + 0.5)*1m
  set fine_mid = "$&fine_mid"
  set full = 0
end

* ------------------------------------------------------------------------------
* Fine pass
* ------------------------------------------------------------------------------

* 1 mV a cycle over 12 mV each side of the coarse flip, after a lead of 20 ns
* in which the kickback on inn settles with the ladder tap's 10 ns.
* The middle is rounded to whole millivolts from VDD/2, so the input at each
* clock edge takes the same levels as on the whole ramp. Each flip must lie
* 4 mV inside the window, so that four decisions on the other side come
* before it, or the whole ramp is run.
if $full = 0
  alterparam ramp_mid = $fine_mid
  alterparam ramp_half = 12m
  alterparam ramp_time = 24n
  alterparam ramp_lead = 20n
  reset
  tran 5p 73n
  let half = vdd[0]/2
  set full = 1
  meas tran fine_start find v(q) at=20n
  meas tran fine_high max v(q) from=20n to=44n
  meas tran fine_low min v(q) from=49n to=73n
  if fine_start < half and fine_high > half and fine_low < half
    meas tran t_up when v(q)=half rise=1 from=20n
    meas tran t_down when v(q)=half fall=1 from=49n
    let edge_up = 2n + 50p + floor((t_up - 2n - 50p)/1n)*1n
    let edge_down = 2n + 50p + floor((t_down - 2n - 50p)/1n)*1n
    meas tran p_up find v(inp) at=$&edge_up
    meas tran n_up find v(inn) at=$&edge_up
    meas tran p_down find v(inp) at=$&edge_down
    meas tran n_down find v(inn) at=$&edge_down
    let lowest = $fine_mid - 8m
    let highest = $fine_mid + 8m
    if p_up > lowest and p_up < highest and p_down > lowest and p_down < highest
      set full = 0
    end
  end
end

* ------------------------------------------------------------------------------
* Whole ramp
* ------------------------------------------------------------------------------

* flips up and down, each read at the clock edge before q moves
if $full = 1
  alterparam ramp_mid = $&half
  alterparam ramp_half = 80m
  alterparam ramp_time = 160n
  alterparam ramp_lead = 3n
  reset
  tran 5p 330n
  let half = vdd[0]/2
  meas tran t_up when v(q)=half rise=1 from=3n
  meas tran t_down when v(q)=half fall=1 from=168n
  let edge_up = 2n + 50p + floor((t_up - 2n - 50p)/1n)*1n
  let edge_down = 2n + 50p + floor((t_down - 2n - 50p)/1n)*1n
  meas tran p_up find v(inp) at=$&edge_up
  meas tran n_up find v(inn) at=$&edge_up
  meas tran p_down find v(inp) at=$&edge_down
  meas tran n_down find v(inn) at=$&edge_down
end

* report
let whole_ramp = $full
let offset_mv = 500*(p_up - n_up + p_down - n_down)
let hysteresis_mv = 1000*(p_up - n_up - p_down + n_down)
print offset_mv hysteresis_mv whole_ramp

* ------------------------------------------------------------------------------
* CPU time
* ------------------------------------------------------------------------------

* rusage reports wall time in this build, so the CPU time is read from the
* record of the ngspice process, the parent of the shell.
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); t = open('/proc/%s/stat' % s[1]).read().rsplit(')', 1)[1].split(); print('cpu_s = %.1f' % ((int(t[11]) + int(t[12])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end

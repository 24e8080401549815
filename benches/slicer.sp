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

* The ramp rises 1 mV per clock cycle and falls back, so the flip is read to
* 1 mV in each direction and any hysteresis shows.
vin     in_src  0  pwl(0 {vdd/2-0.08} 3n {vdd/2-0.08} 163n {vdd/2+0.08} 168n {vdd/2+0.08} 328n {vdd/2-0.08})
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
tran 5p 330n

* flips up and down, each read at the clock edge before q moves
let half = vdd/2
meas tran t_up when v(q)=half rise=1 from=3n
meas tran t_down when v(q)=half fall=1 from=168n
let edge_up = 2n + 50p + floor((t_up - 2n - 50p)/1n)*1n
let edge_down = 2n + 50p + floor((t_down - 2n - 50p)/1n)*1n
meas tran p_up find v(inp) at=$&edge_up
meas tran n_up find v(inn) at=$&edge_up
meas tran p_down find v(inp) at=$&edge_down
meas tran n_down find v(inn) at=$&edge_down

* report
let offset_mv = 500*(p_up - n_up + p_down - n_down)
let hysteresis_mv = 1000*(p_up - n_up - p_down + n_down)
print offset_mv hysteresis_mv

* ------------------------------------------------------------------------------
* CPU time
* ------------------------------------------------------------------------------

* rusage reports wall time in this build, so the CPU time is read from the
* record of the ngspice process, the parent of the shell.
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); t = open('/proc/%s/stat' % s[1]).read().rsplit(')', 1)[1].split(); print('cpu_s = %.1f' % ((int(t[11]) + int(t[12])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end

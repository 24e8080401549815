strobe path while the data vref sweeps
* ==============================================================================
* strobe_vref.sp   Strobe path against a sweeping data Vref
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/rx_strobe.spice
.include ../circuits/rx_delay.spice
.include ../circuits/rx_divider.spice
.include ../circuits/rx_slicer.spice

.csparam supply = {vdd}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdd     vdd      0        {vdd}
vdds    vdds     0        {vdd}
vmid    mid_s    0        {vdd/2}
rmid    mid_s    vref_mid 1k          $ mid tap output resistance estimate
cmid    vref_mid 0        2p          $ mid tap decoupling
vgate   gate     0        {vdd}
vreset  reset    0        pulse({vdd} 0 1n 100p 100p 1u 2u)

* data Vref from 0.54 to 1.26 V across the window
vdata   data_s   0        pwl(0 0.54 3n 0.54 35n 1.26)
rdata   data_s   vref     1k          $ ladder output resistance estimate
cdata   vref     0        2p          $ data Vref decoupling
vdq     dq       0        {vdd/2}

* ------------------------------------------------------------------------------
* DQS at the slow-corner swing, channel-shaped edges
* ------------------------------------------------------------------------------

* 300 ps ramps give about 180 ps from 20 to 80 %.
vdqs    dqs_s    0        pulse({vdd/2-0.29} {vdd/2+0.29} 100p 300p 300p 200p 1n)
rdqs    dqs_s    pad      50

* ------------------------------------------------------------------------------
* Strobe path and its loads
* ------------------------------------------------------------------------------

* receiver and delay line on their own supply for the energy figure
xstrobe  pad vref_mid gate strobe vdds 0 rx_strobe
xdelay   strobe dout 0 0 0 0 0 vdds vdds 0 rx_delay
xdivider dout reset rx_ck rx_ck_b ck500i ck500q ck250i ck250q vdd 0 rx_divider
xeven    dq vref rx_ck   qe qeb vdd 0 rx_slicer
xodd     dq vref rx_ck_b qo qob vdd 0 rx_slicer

.control
set num_threads=1
let half = supply/2
tran 10p 35n 0 10p

* ------------------------------------------------------------------------------
* Edge count over the window
* ------------------------------------------------------------------------------

let high = v(rx_ck) gt half
let count = length(high)
let last = count - 1
let before = count - 2
let changes = high[1,$&last] - high[0,$&before]
let window = (time[1,$&last] ge 3e-9)*(time[1,$&last] le 35e-9)
let rx_ck_edges = floor(mean((changes gt 0)*window)*(count - 1) + 0.5)
let missing_edges = 32 - rx_ck_edges

* ------------------------------------------------------------------------------
* Duty cycle in four Vref quarters
* ------------------------------------------------------------------------------

meas tran q1 avg v(rx_ck) from=3n to=11n > /dev/null
meas tran q2 avg v(rx_ck) from=11n to=19n > /dev/null
meas tran q3 avg v(rx_ck) from=19n to=27n > /dev/null
meas tran q4 avg v(rx_ck) from=27n to=35n > /dev/null
let quarters = vector(4)
let quarters[0] = q1
let quarters[1] = q2
let quarters[2] = q3
let quarters[3] = q4
let duty_pct = mean(quarters)/supply*100
let duty_spread_pct = (vecmax(quarters) - vecmin(quarters))/supply*100

meas tran mid_max max v(vref_mid) from=3n to=35n > /dev/null
meas tran mid_min min v(vref_mid) from=3n to=35n > /dev/null
let mid_ripple_mv = (mid_max - mid_min)*1000

meas tran strobe_current avg i(vdds) from=3n to=35n > /dev/null
let energy_pj = -strobe_current*supply*1e-9*1e12
print rx_ck_edges missing_edges duty_pct duty_spread_pct mid_ripple_mv energy_pj

* ------------------------------------------------------------------------------
* CPU time
* ------------------------------------------------------------------------------

* rusage reports wall time in this build, so the CPU time is read from the
* record of the ngspice process, the parent of the shell.
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); t = open('/proc/%s/stat' % s[1]).read().rsplit(')', 1)[1].split(); print('cpu_s = %.1f' % ((int(t[11]) + int(t[12])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end

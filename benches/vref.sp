rx_vref taps, settling and slicer kickback
* ==============================================================================
* vref.sp   Reference ladder taps, settling and kickback
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/rx_vref.spice
.include ../circuits/rx_slicer.spice

.param vtt = {vdd/2}

* supplies, the ladder on its own source
vdd  vdd  0 {vdd}
vddr vddr 0 {vdd}
vtt  vtt  0 {vtt}

* code 15, then 16 at 5 ns, 31 at 45 ns and 0 at 85 ns
vc0 s0 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 45n 0 45.1n {vdd} 85n {vdd} 85.1n 0)
vc1 s1 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 45n 0 45.1n {vdd} 85n {vdd} 85.1n 0)
vc2 s2 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 45n 0 45.1n {vdd} 85n {vdd} 85.1n 0)
vc3 s3 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 45n 0 45.1n {vdd} 85n {vdd} 85.1n 0)
vc4 s4 0 pwl(0 0 5n 0 5.1n {vdd} 85n {vdd} 85.1n 0)
rc0 s0 v0 50
rc1 s1 v1 50
rc2 s2 v2 50
rc3 s3 v3 50
rc4 s4 v4 50

xdut vref vref_mid v0 v1 v2 v3 v4 vddr 0 rx_vref

* slicer clocks at 1 GHz, two phases
vck  sck  0 pulse(0 {vdd} 0.2n 100p 100p 400p 1n)
vckb sckb 0 pulse({vdd} 0 0.2n 100p 100p 400p 1n)
rck  sck  rx_ck   50
rckb sckb rx_ck_b 50

* data 1100 at 2 Gb/s, 200 mV about VTT
vdat sdat 0 pulse({vtt-0.2} {vtt+0.2} 0.45n 100p 100p 900p 2n)
rdat sdat din 50

* both slicers on the swept output
xeven din vref rx_ck   qe qeb vdd 0 rx_slicer
xodd  din vref rx_ck_b qo qob vdd 0 rx_slicer
cqe  qe  0 5f    $ demux latch input
cqeb qeb 0 5f
cqo  qo  0 5f
cqob qob 0 5f

.control
set num_threads = 1
op

* ------------------------------------------------------------------------------
* Taps and ladder current
* ------------------------------------------------------------------------------

let vref_tap0_v  = v(xdut.tap0)
let vref_tap15_v = v(xdut.tap15)
let vref_tap16_v = v(xdut.tap16)
let vref_tap31_v = v(xdut.tap31)
let vref_mid_v   = v(vref_mid)
let vref_ladder_ua = -1e6 * i(vddr)
let half_step = (vref_tap31_v - vref_tap0_v) / 62
let vref_step_mv = 2000 * half_step

let vref_code_vtt = 0
let best_error = abs(v(xdut.tap0) - v(vtt))
let k = 1
while k < 32
  let tap_error = abs(v(xdut.tap{$&k}) - v(vtt))
  if tap_error < best_error
    let best_error = tap_error
    let vref_code_vtt = k
  end
  let k = k + 1
end

print vref_tap0_v vref_tap15_v vref_tap16_v vref_tap31_v vref_mid_v
print vref_step_mv vref_ladder_ua vref_code_vtt
set operating = $curplot

* ------------------------------------------------------------------------------
* Settling and kickback
* ------------------------------------------------------------------------------

tran 20p 120n
let step_target = {$operating}.vref_tap16_v - {$operating}.half_step
let full_final = {$operating}.vref_tap0_v
meas tran step_cross when v(vref)=$&step_target rise=1 from=5n
meas tran full_value find v(vref) at=117n
let vref_settle_step_ns = 1e9 * (step_cross - 5e-9)
let vref_full_error_mv = 1000 * (full_value - full_final)
meas tran vref_high max v(vref) from=30n to=45n
meas tran vref_low  min v(vref) from=30n to=45n
meas tran vref_mean avg v(vref) from=30n to=45n
let vref_kick_mv = 1000 * max(vref_high - vref_mean, vref_mean - vref_low)
print vref_settle_step_ns vref_full_error_mv vref_kick_mv

* ------------------------------------------------------------------------------
* CPU time
* ------------------------------------------------------------------------------

* rusage reports wall time in this build, so the CPU time is read from the
* record of the ngspice process, the parent of the shell.
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); t = open('/proc/%s/stat' % s[1]).read().rsplit(')', 1)[1].split(); print('cpu_s = %.1f' % ((int(t[11]) + int(t[12])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end

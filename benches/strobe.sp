strobe path delay against delay code
* ==============================================================================
* strobe.sp   Strobe path delay against delay code
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/rx_strobe.spice
.include ../circuits/rx_delay.spice
.include ../circuits/rx_divider.spice

.csparam supply = {vdd}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdd     vdd      0        {vdd}
vmid    mid_s    0        {vdd/2}
rmid    mid_s    vref_mid 1k          $ mid tap output resistance estimate
cmid    vref_mid 0        2p          $ mid tap decoupling
vgate   gate     0        {vdd}
vreset  reset    0        {vdd}

* ------------------------------------------------------------------------------
* DQS source, 1 GHz through 50 ohm
* ------------------------------------------------------------------------------

vdqs    dqs_s    0        pulse({vdd/2-0.3} {vdd/2+0.3} 50p 100p 100p 400p 1n)
rdqs    dqs_s    pad      50

* ------------------------------------------------------------------------------
* Strobe path
* ------------------------------------------------------------------------------

xstrobe  pad vref_mid gate strobe vdd 0 rx_strobe
xdelay   strobe dout c0 c1 c2 c3 c4 c5 vdd 0 rx_delay

* The divider is held in reset, so only its clock inputs switch. Its load on
* dout is the same as when it runs, and the 64 runs stay short.
xdivider dout reset rx_ck rx_ck_b ck500i ck500q ck250i ck250q vdd 0 rx_divider

vc0     c0       0        0
vc1     c1       0        0
vc2     c2       0        0
vc3     c3       0        0
vc4     c4       0        0
vc5     c5       0        0

.control
set num_threads=1
let half = supply/2
let rises = vector(64)
let falls = vector(64)

* ------------------------------------------------------------------------------
* Run length
* ------------------------------------------------------------------------------

* Code 63 is the slowest, so its falling output edge sets the stop time.
let bit = 0
while bit < 6
  alter vc$&bit dc = $&supply
  let bit = bit + 1
end
save pad dout
tran 10p 6n 0 10p
meas tran out_fall when v(dout)=$&half fall=1 > /dev/null
let stop_time = out_fall + 100p
set stop_value = "$&stop_time"
setplot const
destroy all

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------

let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = supply*(rest - 2*floor(rest/2))
    alter vc$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end

  save pad dout
  tran 10p $stop_value 0 10p
  meas tran pad_rise when v(pad)=$&half rise=1 > /dev/null
  meas tran out_rise when v(dout)=$&half rise=1 > /dev/null
  meas tran pad_fall when v(pad)=$&half fall=1 > /dev/null
  meas tran out_fall when v(dout)=$&half fall=1 > /dev/null
  let rise_delay = out_rise - pad_rise
  let fall_delay = out_fall - pad_fall
  set rise_value = "$&rise_delay"
  set fall_value = "$&fall_delay"

  setplot const
  let rises[code] = $rise_value
  let falls[code] = $fall_value
  destroy all
  let code = code + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let steps = rises[1,63] - rises[0,62]
let range_ui = (rises[63] - rises[0])/500e-12
let step_ps = vecmax(steps)*1e12
let mean_step_ps = (rises[63] - rises[0])/63*1e12
let reversals = mean(steps le 0)*63
let delay0_ps = rises[0]*1e12
let delay63_ps = rises[63]*1e12
let dcd_ps = vecmax(abs(falls - rises))*1e12
print range_ui step_ps mean_step_ps reversals delay0_ps delay63_ps dcd_ps
print rises falls > delays.txt

* ------------------------------------------------------------------------------
* CPU time
* ------------------------------------------------------------------------------

* rusage reports wall time in this build, so the CPU time is read from the
* record of the ngspice process, the parent of the shell.
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); t = open('/proc/%s/stat' % s[1]).read().rsplit(')', 1)[1].split(); print('cpu_s = %.1f' % ((int(t[11]) + int(t[12])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end

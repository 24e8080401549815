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
* DQS source through 50 ohm
* ------------------------------------------------------------------------------

* The DQS and code waveforms are written in the control block once the
* windows are known.
vdqs    dqs_s    0        pwl(0 {vdd/2-0.3} 1 {vdd/2-0.3})
rdqs    dqs_s    pad      50

* ------------------------------------------------------------------------------
* Strobe path
* ------------------------------------------------------------------------------

xstrobe  pad vref_mid gate strobe vdd 0 rx_strobe
xdelay   strobe dout c0 c1 c2 c3 c4 c5 vdd 0 rx_delay

* The divider is held in reset, so only its clock inputs switch. Its load on
* dout is the same as when it runs.
xdivider dout reset rx_ck rx_ck_b ck500i ck500q ck250i ck250q vdd 0 rx_divider

vc0     c0       0        pwl(0 0 1 0)
vc1     c1       0        pwl(0 0 1 0)
vc2     c2       0        pwl(0 0 1 0)
vc3     c3       0        pwl(0 0 1 0)
vc4     c4       0        pwl(0 0 1 0)
vc5     c5       0        pwl(0 0 1 0)

.control
set num_threads=1
option klu bypass=1 vntol=100u abstol=1n
let half   = supply/2
let low    = half - 0.3
let high   = half + 0.3
let settle = 100p
let guard  = 100p
set low_value    = "$&low"
set high_value   = "$&high"
set supply_value = "$&supply"

* The code is set 100 ps ahead of the DQS edge, and the edge reaches the first
* load some 300 ps later still. Every delay agrees within 0.2 ps with a 300 ps
* lead at ff and ss.
let pulse    = vector(10)
let pulse[0] = 0
let pulse[1] = low
let pulse[2] = settle
let pulse[3] = low
let pulse[4] = settle + 100p
let pulse[5] = high
let pulse[6] = settle + 500p
let pulse[7] = high
let pulse[8] = settle + 600p
let pulse[9] = low

* ------------------------------------------------------------------------------
* Ends of the range
* ------------------------------------------------------------------------------

* The code acts on the loaded stages n1 to n32 alone, so a code is held from
* its change until the falling DQS edge has left n32. These two runs only place
* the windows, so they take a 20 ps step. It makes codes 0 and 63 some 10 to
* 29 ps slower at ss and ff, which only lengthens the windows.
alter @vdqs[pwl] = pulse
alter @vc0[pwl] = [ 0 $supply_value 1 $supply_value ]
alter @vc1[pwl] = [ 0 $supply_value 1 $supply_value ]
alter @vc2[pwl] = [ 0 $supply_value 1 $supply_value ]
alter @vc3[pwl] = [ 0 $supply_value 1 $supply_value ]
alter @vc4[pwl] = [ 0 $supply_value 1 $supply_value ]
alter @vc5[pwl] = [ 0 $supply_value 1 $supply_value ]
save pad dout xdelay.n32
tran 20p 8n 0 20p
let out_fall = 0
let line_end = 0
meas tran out_fall when v(dout)=$&half fall=1 > /dev/null
meas tran line_end when v(xdelay.n32)=$&half rise=1 > /dev/null
let stop_time = out_fall + 8n*(out_fall le 0)
set last_value = "$&line_end"
set stop_value = "$&stop_time"
setplot const
destroy all

alter @vc0[pwl] = [ 0 0 1 0 ]
alter @vc1[pwl] = [ 0 0 1 0 ]
alter @vc2[pwl] = [ 0 0 1 0 ]
alter @vc3[pwl] = [ 0 0 1 0 ]
alter @vc4[pwl] = [ 0 0 1 0 ]
alter @vc5[pwl] = [ 0 0 1 0 ]
save pad dout xdelay.n32
tran 20p $stop_value 0 20p
let out_rise = 0
let line_end = 0
meas tran out_rise when v(dout)=$&half rise=1 > /dev/null
meas tran line_end when v(xdelay.n32)=$&half rise=1 > /dev/null
set first_value = "$&line_end"
set shift_value = "$&out_rise"
setplot const
destroy all

* ------------------------------------------------------------------------------
* Windows
* ------------------------------------------------------------------------------

* Code n holds for its own window, until the falling edge is due to leave n32,
* from a straight line between codes 0 and 63, with a twentieth of the range
* and 130 ps to spare, so the next code is set at least a guard time after
* that edge. The output edges of code n are sought in its window shifted by
* half the time to the rising output edge of code 0, because its falling edge
* reaches dout after the next code is set.
let first   = $first_value
let last    = $last_value
let shift   = $shift_value/2
let missing = 64
if (first gt 0)*(last gt first)*(shift gt 0)
  let windows = 10p*ceil((first + (last - first)*(vector(64) + 3.15)/63 + 130p)/10p)
  let starts  = 0*vector(65)
  let dqs     = vector(514)
  let bits    = 0*vector(6)
  let c0      = 0*vector(254)
  let c1      = 0*vector(254)
  let c2      = 0*vector(254)
  let c3      = 0*vector(254)
  let c4      = 0*vector(254)
  let c5      = 0*vector(254)
  let dqs[0]  = 0
  let dqs[1]  = low

  * DQS pulse and code of each window
  let code = 0
  while code < 64
    let at = starts[code]
    let starts[code + 1] = at + windows[code]
    let index = 8*code + 2
    let dqs[index]     = at + pulse[2]
    let dqs[index + 1] = low
    let dqs[index + 2] = at + pulse[4]
    let dqs[index + 3] = high
    let dqs[index + 4] = at + pulse[6]
    let dqs[index + 5] = high
    let dqs[index + 6] = at + pulse[8]
    let dqs[index + 7] = low
    let rest = code
    let bit = 0
    while bit < 6
      let bits[bit] = supply*(rest - 2*floor(rest/2))
      let rest = floor(rest/2)
      let bit = bit + 1
    end
    if code gt 0
      let index = 4*code - 2
      let c0[index] = at
      let c1[index] = at
      let c2[index] = at
      let c3[index] = at
      let c4[index] = at
      let c5[index] = at
      let c0[index + 1] = c0[index - 1]
      let c1[index + 1] = c1[index - 1]
      let c2[index + 1] = c2[index - 1]
      let c3[index + 1] = c3[index - 1]
      let c4[index + 1] = c4[index - 1]
      let c5[index + 1] = c5[index - 1]
      let c0[index + 2] = at + 50p
      let c1[index + 2] = at + 50p
      let c2[index + 2] = at + 50p
      let c3[index + 2] = at + 50p
      let c4[index + 2] = at + 50p
      let c5[index + 2] = at + 50p
      let c0[index + 3] = bits[0]
      let c1[index + 3] = bits[1]
      let c2[index + 3] = bits[2]
      let c3[index + 3] = bits[3]
      let c4[index + 3] = bits[4]
      let c5[index + 3] = bits[5]
    end
    let code = code + 1
  end
  let stop_time = starts[64] + shift
  set stop_value = "$&stop_time"

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------

  alter @vdqs[pwl] = dqs
  alter @vc0[pwl] = c0
  alter @vc1[pwl] = c1
  alter @vc2[pwl] = c2
  alter @vc3[pwl] = c3
  alter @vc4[pwl] = c4
  alter @vc5[pwl] = c5
  save pad dout xdelay.n32
  tran 10p $stop_value 0 10p

  * A failed measurement keeps the value of the window before, so every
  * edge must lie in its own window, and the falling edge must leave n32 a
  * guard time before the next code is set.
  let rises    = vector(64)
  let falls    = vector(64)
  let pad_rise = -1
  let out_rise = -1
  let pad_fall = -1
  let out_fall = -1
  let line_end = -1
  let missing  = 0
  let code = 0
  while code < 64
    let from  = starts[code]
    let to    = starts[code + 1]
    let late  = from + shift
    let until = to + shift
    meas tran pad_rise when v(pad)=$&half rise=1 from=$&from to=$&to > /dev/null
    meas tran pad_fall when v(pad)=$&half fall=1 from=$&from to=$&to > /dev/null
    meas tran line_end when v(xdelay.n32)=$&half rise=1 from=$&from to=$&to > /dev/null
    meas tran out_rise when v(dout)=$&half rise=1 from=$&late to=$&until > /dev/null
    meas tran out_fall when v(dout)=$&half fall=1 from=$&late to=$&until > /dev/null
    let found = (pad_rise gt from)*(pad_fall gt pad_rise)*(line_end gt pad_fall)*(line_end lt to - guard)
    let found = found*(out_rise gt late)*(out_rise gt pad_rise)*(out_fall gt out_rise)*(out_fall gt pad_fall)
    if found eq 0
      echo "strobe: an edge of code $&code is missing from its window"
      let missing = missing + 1
    end
    let rises[code] = out_rise - pad_rise
    let falls[code] = out_fall - pad_fall
    let code = code + 1
  end
else
  echo "strobe: no output edge at code 0 or 63"
end
set missing_value = "$&missing"

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* A missing edge leaves every figure unprinted, so each row fails.
if $missing_value eq 0
  let steps        = rises[1,63] - rises[0,62]
  let range_ui     = (rises[63] - rises[0])/500e-12
  let step_ps      = vecmax(steps)*1e12
  let mean_step_ps = (rises[63] - rises[0])/63*1e12
  let reversals    = mean(steps le 0)*63
  let delay0_ps    = rises[0]*1e12
  let delay63_ps   = rises[63]*1e12
  let dcd_ps       = vecmax(abs(falls - rises))*1e12
  print range_ui step_ps mean_step_ps reversals delay0_ps delay63_ps dcd_ps
  print rises falls > delays.txt
end

* ------------------------------------------------------------------------------
* CPU time
* ------------------------------------------------------------------------------

* rusage reports wall time in this build, so the CPU time is read from the
* record of the ngspice process, the parent of the shell.
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); t = open('/proc/%s/stat' % s[1]).read().rsplit(')', 1)[1].split(); print('cpu_s = %.1f' % ((int(t[11]) + int(t[12])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end

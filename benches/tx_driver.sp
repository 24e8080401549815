tx_driver bench
* ==============================================================================
* tx_driver.sp   Driver impedance, pad load and output swing
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vtt = {vdd/2}
.param rsource = 50

* ==============================================================================
* Supplies
* ==============================================================================

vss    vss    0   0
vdd    vdd    0   {vdd}
vdd_tx vdd_tx 0   {vdd}
vdd_lk vdd_lk 0   {vdd}
vtx_en tx_en  vss {vdd}
vvtt   vtt    0   dc {vtt} ac 0

* ==============================================================================
* Driver into 50 ohm to VTT
* ==============================================================================

* bits 0000 101010101010 11111111 00000000 at 2 Gb/s from 1 ns, A-FFE decoded
vs_up0 src_up0 vss dc 0 ac 0 pwl(
+ 0 0  3.0n 0 3.1n {vdd}  3.5n {vdd} 3.6n 0  4.0n 0 4.1n {vdd}
+ 4.5n {vdd} 4.6n 0  5.0n 0 5.1n {vdd}  5.5n {vdd} 5.6n 0  6.0n 0 6.1n {vdd}
+ 6.5n {vdd} 6.6n 0  7.0n 0 7.1n {vdd}  7.5n {vdd} 7.6n 0  8.0n 0 8.1n {vdd}
+ 8.5n {vdd} 8.6n 0  12.5n 0 12.6n {vdd}  13.0n {vdd} 13.1n 0)
vs_dn0 src_dn0 vss dc 0 ac 0 pwl(
+ 0 0  2.5n 0 2.6n {vdd}  3.0n {vdd} 3.1n 0  3.5n 0 3.6n {vdd}
+ 4.0n {vdd} 4.1n 0  4.5n 0 4.6n {vdd}  5.0n {vdd} 5.1n 0  5.5n 0 5.6n {vdd}
+ 6.0n {vdd} 6.1n 0  6.5n 0 6.6n {vdd}  7.0n {vdd} 7.1n 0  7.5n 0 7.6n {vdd}
+ 8.0n {vdd} 8.1n 0  8.5n 0 8.6n {vdd}  9.0n {vdd} 9.1n 0)
vs_up1 src_up1 vss dc 0 ac 0 pwl(
+ 0 0  3.0n 0 3.1n {vdd}  3.5n {vdd} 3.6n 0  4.0n 0 4.1n {vdd}
+ 4.5n {vdd} 4.6n 0  5.0n 0 5.1n {vdd}  5.5n {vdd} 5.6n 0  6.0n 0 6.1n {vdd}
+ 6.5n {vdd} 6.6n 0  7.0n 0 7.1n {vdd}  7.5n {vdd} 7.6n 0  8.0n 0 8.1n {vdd}
+ 8.5n {vdd} 8.6n 0  9.0n 0 9.1n {vdd}  13.0n {vdd} 13.1n 0)
vs_dn1 src_dn1 vss dc 0 ac 0 pwl(
+ 0 {vdd}  3.0n {vdd} 3.1n 0  3.5n 0 3.6n {vdd}  4.0n {vdd} 4.1n 0
+ 4.5n 0 4.6n {vdd}  5.0n {vdd} 5.1n 0  5.5n 0 5.6n {vdd}  6.0n {vdd} 6.1n 0
+ 6.5n 0 6.6n {vdd}  7.0n {vdd} 7.1n 0  7.5n 0 7.6n {vdd}  8.0n {vdd} 8.1n 0
+ 8.5n 0 8.6n {vdd}  9.0n {vdd} 9.1n 0  13.0n 0 13.1n {vdd})
vs_up2 src_up2 vss dc 0 ac 0 pwl(
+ 0 0  3.0n 0 3.1n {vdd}  3.5n {vdd} 3.6n 0  4.0n 0 4.1n {vdd}
+ 4.5n {vdd} 4.6n 0  5.0n 0 5.1n {vdd}  5.5n {vdd} 5.6n 0  6.0n 0 6.1n {vdd}
+ 6.5n {vdd} 6.6n 0  7.0n 0 7.1n {vdd}  7.5n {vdd} 7.6n 0  8.0n 0 8.1n {vdd}
+ 8.5n {vdd} 8.6n 0  9.0n 0 9.1n {vdd}  9.5n {vdd} 9.6n 0)
vs_dn2 src_dn2 vss dc 0 ac 0 pwl(
+ 0 0  3.5n 0 3.6n {vdd}  4.0n {vdd} 4.1n 0  4.5n 0 4.6n {vdd}
+ 5.0n {vdd} 5.1n 0  5.5n 0 5.6n {vdd}  6.0n {vdd} 6.1n 0  6.5n 0 6.6n {vdd}
+ 7.0n {vdd} 7.1n 0  7.5n 0 7.6n {vdd}  8.0n {vdd} 8.1n 0  8.5n 0 8.6n {vdd}
+ 9.0n {vdd} 9.1n 0  13.0n 0 13.1n {vdd}  13.5n {vdd} 13.6n 0)
vs_up3 src_up3 vss dc 0 ac 0 pwl(
+ 0 0  3.0n 0 3.1n {vdd}  3.5n {vdd} 3.6n 0  9.5n 0 9.6n {vdd}
+ 10.0n {vdd} 10.1n 0)
vs_dn3 src_dn3 vss dc 0 ac 0 pwl(
+ 0 0  13.0n 0 13.1n {vdd}  14.0n {vdd} 14.1n 0)

rs_up0 src_up0 tx_up0 {rsource}
rs_dn0 src_dn0 tx_dn0 {rsource}
rs_up1 src_up1 tx_up1 {rsource}
rs_dn1 src_dn1 tx_dn1 {rsource}
rs_up2 src_up2 tx_up2 {rsource}
rs_dn2 src_dn2 tx_dn2 {rsource}
rs_up3 src_up3 tx_up3 {rsource}
rs_dn3 src_dn3 tx_dn3 {rsource}

xtx_pre tx_up0 tx_dn0 tx_up1 tx_dn1 tx_up2 tx_dn2 tx_up3 tx_dn3 tx_en
+       tx_pg0 tx_ng0 tx_pg1 tx_ng1 tx_pg2 tx_ng2 tx_pg3 tx_ng3 vdd_tx vss tx_predrv
xtx_drv tx_pad tx_pg0 tx_ng0 tx_pg1 tx_ng1 tx_pg2 tx_ng2 tx_pg3 tx_ng3 vdd_tx vss tx_driver
xtx_pad tx_pad vdd vss dq_pad

* 50 ohm to VTT stands in for the channel and far termination. The control
* block drops it to 1 mohm to force the pad for DC and AC.
rload tx_pad vtt 50

* ==============================================================================
* Disabled driver and bare pad
* ==============================================================================

* The ESD diodes' near-zero series resistance leaves a microampere of KCL
* error at the pad, so leakage is taken from a driver without them.
xlk_pre vdd_lk vdd_lk vdd_lk vdd_lk vdd_lk vdd_lk vdd_lk vdd_lk vss
+       lk_pg0 lk_ng0 lk_pg1 lk_ng1 lk_pg2 lk_ng2 lk_pg3 lk_ng3 vdd_lk vss tx_predrv
xlk_drv lk_pad lk_pg0 lk_ng0 lk_pg1 lk_ng1 lk_pg2 lk_ng2 lk_pg3 lk_ng3 vdd_lk vss tx_driver
vpad_lk lk_pad vss {vtt}

xbare_pad bare_pad vdd vss dq_pad
vpad_bare bare_pad vss dc {vtt} ac 1

* ==============================================================================
* Analyses
* ==============================================================================

.control
set num_threads=1

* rail and VTT of the corner
op
let vd = v(vdd)
let vt = vd/2
let vlo = vt - 0.3
let vhi = vt + 0.3
set vd = "$&vd"
set vt = "$&vt"
set vlo = "$&vlo"
set vhi = "$&vhi"
set inputs = ( up0 dn0 up1 dn1 up2 dn2 up3 dn3 )

* leakage, driver disabled
let leak_pad_na = abs(i(vpad_lk))*1e9
let leak_vdd_na = -i(vdd_lk)*1e9
echo "leak_pad_na = $&leak_pad_na"
echo "leak_vdd_na = $&leak_vdd_na"

* pad capacitance at VTT, driver disabled
* The driver's share is the loaded pad less a bare dq_pad.
alter rload = 1e-3
alter vtx_en dc = 0
alter vvtt acmag = 1
foreach freq 1 2
  ac lin 1 {$freq}g {$freq}g
  let c_pad = imag(-i(vpad_bare))/(2*pi*{$freq}e9)*1e15
  let c_driver = imag(-i(vvtt))/(2*pi*{$freq}e9)*1e15 - c_pad
  echo "c_driver_{$freq}g_ff = $&c_driver"
  echo "c_pad_{$freq}g_ff = $&c_pad"
end
alter vvtt acmag = 0
alter vtx_en dc = $vd

* predriver input capacitance, larger of inputs low and high
foreach name $inputs
  alter vs_{$name} acmag = 1
end
ac lin 1 1g 1g
foreach name $inputs
  let cin_low_{$name} = imag(-i(vs_{$name})/v(tx_{$name}))/(2*pi*1e9)*1e15
end
set low_plot = $curplot
foreach name $inputs
  alter vs_{$name} dc = $vd
end
ac lin 1 1g 1g
foreach name $inputs
  let cin_high = imag(-i(vs_{$name})/v(tx_{$name}))/(2*pi*1e9)*1e15
  let cin = max(cin_high, {$low_plot}.cin_low_{$name})
  echo "cin_{$name}_ff = $&cin"
end
foreach name $inputs
  alter vs_{$name} dc = 0
  alter vs_{$name} acmag = 0
end

* group resistance at VTT
foreach group 0 1 2 3
  alter vs_up{$group} dc = $vd
  op
  let r = $vt/i(vvtt)
  echo "r_pu{$group}_ohm = $&r"
  alter vs_up{$group} dc = 0
  alter vs_dn{$group} dc = $vd
  op
  let r = -$vt/i(vvtt)
  echo "r_pd{$group}_ohm = $&r"
  alter vs_dn{$group} dc = 0
end

* A1 alone and all legs, chords to VTT +- 0.3 V
foreach legs 1 10
  if $legs = 1
    set label = a1
    set groups = ( 1 )
  else
    set label = all
    set groups = ( 0 1 2 3 )
  end

  foreach group $groups
    alter vs_up{$group} dc = $vd
  end
  dc vvtt $vlo $vhi 0.3
  let iout = i(vvtt)
  let r = $vt/iout[1]
  let chord_lo = 0.3/(iout[0] - iout[1])
  let chord_hi = 0.3/(iout[1] - iout[2])
  echo "r_pu_{$label}_ohm = $&r"
  echo "r_pu_{$label}_chord_lo_ohm = $&chord_lo"
  echo "r_pu_{$label}_chord_hi_ohm = $&chord_hi"
  foreach group $groups
    alter vs_up{$group} dc = 0
    alter vs_dn{$group} dc = $vd
  end
  dc vvtt $vlo $vhi 0.3
  let iin = -i(vvtt)
  let r = $vt/iin[1]
  let chord_lo = 0.3/(iin[1] - iin[0])
  let chord_hi = 0.3/(iin[2] - iin[1])
  echo "r_pd_{$label}_ohm = $&r"
  echo "r_pd_{$label}_chord_lo_ohm = $&chord_lo"
  echo "r_pd_{$label}_chord_hi_ohm = $&chord_hi"
  foreach group $groups
    alter vs_dn{$group} dc = 0
  end
end

* back to the pattern, whose first bit is 0
alter rload = 50
alter vs_dn1 dc = $vd
tran 5p 17.2n

* swing of 1010 and of long runs, A1 alone in the long runs
meas tran v_peak   max v(tx_pad) from=6.45n to=9.45n
meas tran v_trough min v(tx_pad) from=6.45n to=9.45n
meas tran v_long_high find v(tx_pad) at=12.6n
meas tran v_long_low  find v(tx_pad) at=16.6n
let swing_1010_high_mv = (v_peak - $vt)*1000
let swing_1010_low_mv  = ($vt - v_trough)*1000
let swing_long_high_mv = (v_long_high - $vt)*1000
let swing_long_low_mv  = ($vt - v_long_low)*1000
echo "swing_1010_high_mv = $&swing_1010_high_mv"
echo "swing_1010_low_mv = $&swing_1010_low_mv"
echo "swing_long_high_mv = $&swing_long_high_mv"
echo "swing_long_low_mv = $&swing_long_low_mv"

* pad edges, 20 to 80 % of the 1010 swing
let v20 = v_trough + 0.2*(v_peak - v_trough)
let v80 = v_trough + 0.8*(v_peak - v_trough)
set v20 = "$&v20"
set v80 = "$&v80"
meas tran t_rise trig v(tx_pad) val=$v20 rise=1 td=6.45n targ v(tx_pad) val=$v80 rise=1 td=6.45n
meas tran t_fall trig v(tx_pad) val=$v80 fall=1 td=6.45n targ v(tx_pad) val=$v20 fall=1 td=6.45n
let rise_ps = t_rise*1e12
let fall_ps = t_fall*1e12
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"

* gate edges of every group, 20 to 80 % of the rail
let g20 = 0.2*$vd
let g80 = 0.8*$vd
set g20 = "$&g20"
set g80 = "$&g80"
foreach group 0 1 2 3
  meas tran t_pg{$group}_rise trig v(tx_pg{$group}) val=$g20 rise=1 td=6.45n targ v(tx_pg{$group}) val=$g80 rise=1 td=6.45n
  meas tran t_pg{$group}_fall trig v(tx_pg{$group}) val=$g80 fall=1 td=6.45n targ v(tx_pg{$group}) val=$g20 fall=1 td=6.45n
  meas tran t_ng{$group}_rise trig v(tx_ng{$group}) val=$g20 rise=1 td=6.45n targ v(tx_ng{$group}) val=$g80 rise=1 td=6.45n
  meas tran t_ng{$group}_fall trig v(tx_ng{$group}) val=$g80 fall=1 td=6.45n targ v(tx_ng{$group}) val=$g20 fall=1 td=6.45n
  let pg_rise_ps = t_pg{$group}_rise*1e12
  let pg_fall_ps = t_pg{$group}_fall*1e12
  let ng_rise_ps = t_ng{$group}_rise*1e12
  let ng_fall_ps = t_ng{$group}_fall*1e12
  echo "pg{$group}_rise_ps = $&pg_rise_ps"
  echo "pg{$group}_fall_ps = $&pg_fall_ps"
  echo "ng{$group}_rise_ps = $&ng_rise_ps"
  echo "ng{$group}_fall_ps = $&ng_fall_ps"
end

* gate delays from the input midpoint, main tap
let in50 = 0.5*$vd
set in50 = "$&in50"
meas tran t_in_fall when v(tx_up1)=$in50 fall=1 td=6.45n
meas tran t_in_rise when v(tx_up1)=$in50 rise=1 td=6.45n
meas tran t_pg_off  when v(tx_pg1)=$in50 rise=1 td=6.45n
meas tran t_pg_on   when v(tx_pg1)=$in50 fall=1 td=6.45n
meas tran t_ng_on   when v(tx_ng1)=$in50 rise=1 td=6.45n
meas tran t_ng_off  when v(tx_ng1)=$in50 fall=1 td=6.45n
let pg_off_ps = (t_pg_off - t_in_fall)*1e12
let pg_on_ps  = (t_pg_on  - t_in_rise)*1e12
let ng_on_ps  = (t_ng_on  - t_in_fall)*1e12
let ng_off_ps = (t_ng_off - t_in_rise)*1e12
echo "pg_off_ps = $&pg_off_ps"
echo "pg_on_ps = $&pg_on_ps"
echo "ng_on_ps = $&ng_on_ps"
echo "ng_off_ps = $&ng_off_ps"

* dead time at the main tap, negative where the gates overlap at mid-rail
let dead_fall_ps = (t_ng_on - t_pg_off)*1e12
let dead_rise_ps = (t_pg_on - t_ng_off)*1e12
echo "dead_fall_ps = $&dead_fall_ps"
echo "dead_rise_ps = $&dead_rise_ps"

* tap skew, A0 against A1 turn-on
meas tran t_pg0_on when v(tx_pg0)=$in50 fall=1 td=6.45n
let skew_a0_ps = (t_pg0_on - t_pg_on)*1e12
echo "skew_a0_ps = $&skew_a0_ps"

* energy from vdd over the 32 bits, predriver and driver
meas tran q_vdd integ i(vdd_tx) from=1n to=17n
let energy_pj = -q_vdd*$vd/32*1e12
echo "energy_pj = $&energy_pj"

* ------------------------------------------------------------------------------
* CPU time
* ------------------------------------------------------------------------------

* rusage reports wall time in this build, so the CPU time is read from the
* record of the ngspice process, the parent of the shell.
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); t = open('/proc/%s/stat' % s[1]).read().rsplit(')', 1)[1].split(); print('cpu_s = %.1f' % ((int(t[11]) + int(t[12])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end

Slicer clock to output
* ==============================================================================
* slicer_delay.sp   Slicer clock to output at 10 mV overdrive
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/rx_slicer.spice

.param overdrive=0.01

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

vdd     vdd     0  {vdd}
vss     vss     0  0

* 80 ps ramps, about the edge of rx_ck from the divider
vclk    clk_src 0  pulse(0 {vdd} 2n 80p 80p 420p 1n)
rclk    clk_src clk 50

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* ladder tap of 5 kohm with the 2 pF of the ladder output
vref    ref_src 0  {vdd/2}
rref    ref_src inn 5k
cref    inn     0  2p

* The input alternates every cycle, changing in the middle of the reset phase,
* so every decision flips the SR latch. It is high at the edges of 2n, 4n, 6n
* and 8n and low at those of 3n, 5n, 7n and 9n.
vin     in_src  0  pulse({vdd/2-overdrive} {vdd/2+overdrive} 1.7n 50p 50p 950p 2n)
rin     in_src  inp 50

* ------------------------------------------------------------------------------
* Slicer and its loads
* ------------------------------------------------------------------------------

xdut    inp inn clk q qb vdd vss rx_slicer

* Each output carries the demux input, two latch input pairs, and 20 um of met2.
* qb is unused in the slice but gets the same load, so neither direction is
* favoured.
xlqn    vss q  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlqp    vdd q  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xlqbn   vss qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlqbp   vdd qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
cwq     q       vss 4f
cwqb    qb      vss 4f

.control
set num_threads=1

* Steps of up to 5 ps, against 2 ps before, moved no delay by more than
* 0.15 ps at any corner and halved the run.
tran 1p 10n 0 5p

* decisions at the edges of 8n (q rises) and 9n (q falls)
let half = vdd/2
meas tran clk_up  when v(clk)=half rise=1 from=7.9n
meas tran q_up    when v(q)=half   rise=1 from=7.9n
meas tran qb_up   when v(qb)=half  fall=1 from=7.9n
meas tran clk_dn  when v(clk)=half rise=1 from=8.9n
meas tran q_dn    when v(q)=half   fall=1 from=8.9n
meas tran qb_dn   when v(qb)=half  rise=1 from=8.9n

* each direction ends when both q and qb have crossed
let clk_to_q_rise_ps = 1e12*(q_up - clk_up)
if qb_up > q_up
  let clk_to_q_rise_ps = 1e12*(qb_up - clk_up)
end
let clk_to_q_fall_ps = 1e12*(q_dn - clk_dn)
if qb_dn > q_dn
  let clk_to_q_fall_ps = 1e12*(qb_dn - clk_dn)
end
let clk_to_q_ps = clk_to_q_rise_ps
if clk_to_q_fall_ps > clk_to_q_rise_ps
  let clk_to_q_ps = clk_to_q_fall_ps
end

* report
print clk_to_q_rise_ps clk_to_q_fall_ps clk_to_q_ps

* ------------------------------------------------------------------------------
* CPU time
* ------------------------------------------------------------------------------

* rusage reports wall time in this build, so the CPU time is read from the
* record of the ngspice process, the parent of the shell.
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); t = open('/proc/%s/stat' % s[1]).read().rsplit(')', 1)[1].split(); print('cpu_s = %.1f' % ((int(t[11]) + int(t[12])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end

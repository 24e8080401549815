* ==============================================================================
* rx_demux.spice   One to four latch demux after a slicer
* ==============================================================================

* ------------------------------------------------------------------------------
* Latch, transparent while en is high
* ------------------------------------------------------------------------------

.subckt rx_demux_latch d q en en_b vdd vss

* input stage
xp1    a1       d        vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ stacked, 2x the nfets
xp2    x        en_b     a1       vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ same as xp1
xn2    x        en       b1       vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, 250 Mb/s needs no more
xn1    b1       d        vss      vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum

* output inverter
xp3    q        x        vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ 2x for equal edges
xn3    q        x        vss      vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ drives one latch and wiring

* keeper
xp5    a2       q        vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, clocked so it never fights
xp6    x        en       a2       vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum
xn6    x        en_b     b2       vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum
xn5    b2       q        vss      vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum

.ends rx_demux_latch

* ------------------------------------------------------------------------------
* One to two stage with aligned outputs
* ------------------------------------------------------------------------------

* Both outputs change on ph rising. early carries the bit taken on ph falling,
* late the bit taken on ph rising one half period later.
.subckt rx_demux_stage d early late ph ph_b vdd vss

* bit taken on ph rising
xlate1  d      late_m  ph_b  ph    vdd vss rx_demux_latch
xlate2  late_m late    ph    ph_b  vdd vss rx_demux_latch

* bit taken on ph falling
xearly1 d       early_m ph    ph_b  vdd vss rx_demux_latch
xearly2 early_m early_n ph_b  ph    vdd vss rx_demux_latch
xearly3 early_n early   ph    ph_b  vdd vss rx_demux_latch

.ends rx_demux_stage

* ------------------------------------------------------------------------------
* Demux
* ------------------------------------------------------------------------------

.subckt rx_demux d ck500i ck500q ck250i ck250q s0 s1 s2 s3 vdd vss

* local clock buffers
xmn1   p1_b     ck500i   vss      vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86   ps=1.86   $ one small gate on the divider phase
xmp1   p1_b     ck500i   vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    $ 2x for equal edges
xmn2   p1       p1_b     vss      vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ drives five latches
xmp2   p1       p1_b     vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ 2x for equal edges
xmn3   p2_b     ck250q   vss      vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86   ps=1.86   $ one small gate on the divider phase
xmp3   p2_b     ck250q   vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    $ 2x for equal edges
xmn4   p2       p2_b     vss      vss  sky130_fd_pr__nfet_01v8     w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    $ drives ten latches
xmp4   p2       p2_b     vdd      vdd  sky130_fd_pr__pfet_01v8     w=2.52  l=0.15  ad=0.731  as=0.731  pd=5.62   ps=5.62   $ 2x for equal edges
xmn5   p3_b     ck250i   vss      vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86   ps=1.86   $ one small gate on the divider phase
xmp5   p3_b     ck250i   vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    $ 2x for equal edges
xmn6   p3       p3_b     vss      vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ drives four latches
xmp6   p3       p3_b     vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ 2x for equal edges

* ck500q carries a dummy buffer so that the divider sees equal loads on
* ck500i and ck500q, whichever of them the slice wires to the first stage.
xmn7   spare_b  ck500q   vss      vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86   ps=1.86   $ one small gate on the divider phase
xmp7   spare_b  ck500q   vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    $ 2x for equal edges
xmn8   spare    spare_b  vss      vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ same as the p1 buffer
xmp8   spare    spare_b  vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ 2x for equal edges

* first stage on ck500i
xstage1 d     a_early a_late p1 p1_b vdd vss rx_demux_stage

* second stage on ck250q
xstage2 a_early b0 b2 p2 p2_b vdd vss rx_demux_stage
xstage3 a_late  b1 b3 p2 p2_b vdd vss rx_demux_stage

* output latches
* They are open while ck250i is low and their inputs are steady, so s0 to s3
* change together on ck250i falling and hold across ck250i rising.
xout0   b0 s0 p3_b p3 vdd vss rx_demux_latch
xout1   b1 s1 p3_b p3 vdd vss rx_demux_latch
xout2   b2 s2 p3_b p3 vdd vss rx_demux_latch
xout3   b3 s3 p3_b p3 vdd vss rx_demux_latch

* wire estimates
cw_s0   s0 vss 10f    $ wire estimate, 50 um of met2 to the logic
cw_s1   s1 vss 10f    $ wire estimate, 50 um of met2 to the logic
cw_s2   s2 vss 10f    $ wire estimate, 50 um of met2 to the logic
cw_s3   s3 vss 10f    $ wire estimate, 50 um of met2 to the logic

.ends rx_demux

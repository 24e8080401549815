* ==============================================================================
* rx_slicer.spice   StrongARM slicer with SR latch
* ==============================================================================

.subckt rx_slicer inp inn clk q qb vdd vss

* clock buffer
xmn1   clk_b    clk      vss      vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ keeps the rx_ck load to one small inverter
xmp1   clk_b    clk      vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ 2x for equal edges
xmn2   clk_i    clk_b    vss      vss  sky130_fd_pr__nfet_01v8     w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ drives the tail and four precharge gates
xmp2   clk_i    clk_b    vdd      vdd  sky130_fd_pr__pfet_01v8     w=4.0   l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 2x for equal edges

* tail and input pair
xmn3   tail     clk_i    vss      vss  sky130_fd_pr__nfet_01v8     w=4.0   l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wider than the pair for a fast start
xmn4   p1       inp      tail     vss  sky130_fd_pr__nfet_01v8     w=2.8   l=0.35  ad=0.812  as=0.812  pd=6.18   ps=6.18   $ WL of 1 um2 holds sigma near 7 mV at about 4 fF
xmn5   p2       inn      tail     vss  sky130_fd_pr__nfet_01v8     w=2.8   l=0.35  ad=0.812  as=0.812  pd=6.18   ps=6.18   $ matched to xmn4

* regenerative pairs
xmn6   outn     outp     p1       vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ half the pair width, its offset is divided by the pair gain
xmn7   outp     outn     p2       vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ matched to xmn6
xmp6   outn     outp     vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched pair, weaker than the nfets
xmp7   outp     outn     vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched to xmp6

* precharge
xmp8   outn     clk_i    vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ resets an output within 200 ps at ss
xmp9   outp     clk_i    vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ same as xmp8
xmp10  p1       clk_i    vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ clears the pair drains, minimum
xmp11  p2       clk_i    vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ same as xmp10

* output inverters
* Inverters isolate the StrongARM from the SR latch, whose gate load depends on
* its state and would otherwise add hysteresis of about 12 mV.
xmn16  set      outn     vss      vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ same load on both outputs
xmp16  set      outn     vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ 2x for equal edges
xmn17  reset    outp     vss      vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ same as xmn16
xmp17  reset    outp     vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ 2x for equal edges

* nor sr latch
xmp12  t1       reset    vdd      vdd  sky130_fd_pr__pfet_01v8     w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ stacked pull-up, 2x the nfets
xmp13  q        qb       t1       vdd  sky130_fd_pr__pfet_01v8     w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same as xmp12
xmn12  q        reset    vss      vss  sky130_fd_pr__nfet_01v8     w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ nor pull-down
xmn13  q        qb       vss      vss  sky130_fd_pr__nfet_01v8     w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ same as xmn12
xmp14  t2       set      vdd      vdd  sky130_fd_pr__pfet_01v8     w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ mirror of xmp12
xmp15  qb       q        t2       vdd  sky130_fd_pr__pfet_01v8     w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ mirror of xmp13
xmn14  qb       set      vss      vss  sky130_fd_pr__nfet_01v8     w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror of xmn12
xmn15  qb       q        vss      vss  sky130_fd_pr__nfet_01v8     w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror of xmn13

* wire estimates
cw_outn  outn  vss 1f    $ wire estimate, 5 um of met1 inside the cell
cw_outp  outp  vss 1f    $ wire estimate, 5 um of met1 inside the cell

.ends rx_slicer

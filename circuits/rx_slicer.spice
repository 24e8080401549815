* ==============================================================================
* rx_slicer.spice   StrongARM slicer with SR latch
* ==============================================================================

.subckt rx_slicer inp inn clk q qb vdd vss

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------

* The tail, precharge and equaliser take clk directly, because a two-inverter
* clock buffer cost 82 ps at tt and 98 ps at ss_cold of the 250 ps budget.

* tail and input pair
xmn3   tail     clk      vss      vss  sky130_fd_pr__nfet_01v8      w=5.0   l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58   $ stays in triode, keeps the pair's drop small
xmn4   p1       inp      tail     vss  sky130_fd_pr__nfet_01v8_lvt  w=8.0   l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58   $ low threshold for headroom at VTT, WL of 1.2 um2 for offset
xmn5   p2       inn      tail     vss  sky130_fd_pr__nfet_01v8_lvt  w=8.0   l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58   $ matched to xmn4

* regenerative pairs
xmn6   outn     outp     p1       vss  sky130_fd_pr__nfet_01v8_lvt  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58    $ low threshold starts regeneration earlier
xmn7   outp     outn     p2       vss  sky130_fd_pr__nfet_01v8_lvt  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58    $ matched to xmn6
xmp6   outn     outp     vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ light, the outputs carry little load
xmp7   outp     outn     vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ matched to xmp6

* precharge and equaliser
* The pair drains have no reset switches, because charging them to VDD cost
* 10 to 30 ps a decision. The drains and tail then recharge through the cross
* pair and hold the outputs below VDD at ss_cold, so the equaliser makes the two
* outputs equal at the next edge and the last decision leaves no imbalance.
xmp8   outn     clk      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26    $ outputs within 50 mV of VDD at the next edge at ss_cold
xmp9   outp     clk      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26    $ same as xmp8
xmp18  outp     clk      outn     vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42    $ minimum

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------

* output inverters
* Inverters isolate the StrongARM from the pull-downs of the latch, whose gate
* load would otherwise depend on the stored bit.
xmn16  set      outn     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42    $ minimum, light load on the StrongARM
xmp16  set      outn     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26    $ 2x for equal edges
xmn17  reset    outp     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42    $ same as xmn16
xmp17  reset    outp     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26    $ 2x for equal edges

* drivers
* Each output is pulled up straight from the StrongARM and pulled down by the
* inverter of the other side, so q and qb change together one stage after the
* decision. The pull-ups are high-threshold devices, which turn on only once the
* StrongARM has nearly decided. Standard devices coupled the latch's flip back
* onto outn and outp and gave 8 mV of hysteresis at ff.
xmp12  q        outn     vdd      vdd  sky130_fd_pr__pfet_01v8_hvt  w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58    $ drives the demux input and 20 um of met2
xmn12  q        reset    vss      vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ half the pull-up
xmp14  qb       outp     vdd      vdd  sky130_fd_pr__pfet_01v8_hvt  w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58    $ same as xmp12
xmn14  qb       set      vss      vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ same as xmn12

* keepers
xmp13  q        qb       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42    $ minimum, well below the drivers
xmn13  q        qb       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42    $ minimum
xmp15  qb       q        vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42    $ minimum
xmn15  qb       q        vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42    $ minimum

* wire estimates
cw_outn  outn  vss 1f    $ 5 um of met1 inside the cell
cw_outp  outp  vss 1f    $ 5 um of met1 inside the cell
cw_tail  tail  vss 1f    $ 5 um of met1 joining the pair sources

.ends rx_slicer

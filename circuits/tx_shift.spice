* ==============================================================================
* tx_shift.spice   Half-rate transmit shift registers
* ==============================================================================

.subckt tx_shift d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1g_b ck500 ck250 e_next e_cur e_prev
+ o_next o_cur o_prev vdd vss

* load window, 1 to 2 ns after CK250 rising
xinv500 ck500   ck500_b vdd vss tx_shift_inv
xnandw  ck250   ck500_b early_b vdd vss tx_shift_nand2

* Sample the window on CK1G falling at 1.5 ns, away from the edges that made
* it, then again on CK1G rising at 2 ns. The load select then changes just
* after a shift edge, and the streams are taken on the rising edge at 3 ns
* with a whole cycle of setup on the select.
xwin    early_b  window_b ck1g_b ck1g vdd vss tx_shift_dff
xload   window_b load_b   ck1g   ck1g_b vdd vss tx_shift_dff
xmn1 load load_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 16 pass gates and wire
xmp1 load load_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2x for equal edges

* even register
xme0 d0 e1 load load_b me0 vdd vss tx_shift_mux
xme1 d2 e2 load load_b me1 vdd vss tx_shift_mux
xme2 d4 e3 load load_b me2 vdd vss tx_shift_mux
xme3 d6 e3 load load_b me3 vdd vss tx_shift_mux
xfe0 me0    e_next ck1g ck1g_b vdd vss tx_shift_dff
xfe1 me1    e1     ck1g ck1g_b vdd vss tx_shift_dff
xfe2 me2    e2     ck1g ck1g_b vdd vss tx_shift_dff
xfe3 me3    e3     ck1g ck1g_b vdd vss tx_shift_dff
xfec e_next e_cur  ck1g ck1g_b vdd vss tx_shift_dff
xfep e_cur  e_prev ck1g ck1g_b vdd vss tx_shift_dff

* odd register
xmo0 d1 o1 load load_b mo0 vdd vss tx_shift_mux
xmo1 d3 o2 load load_b mo1 vdd vss tx_shift_mux
xmo2 d5 o3 load load_b mo2 vdd vss tx_shift_mux
xmo3 d7 o3 load load_b mo3 vdd vss tx_shift_mux
xfo0 mo0    o_next ck1g ck1g_b vdd vss tx_shift_dff
xfo1 mo1    o1     ck1g ck1g_b vdd vss tx_shift_dff
xfo2 mo2    o2     ck1g ck1g_b vdd vss tx_shift_dff
xfo3 mo3    o3     ck1g ck1g_b vdd vss tx_shift_dff
xfoc o_next o_cur  ck1g ck1g_b vdd vss tx_shift_dff
xfop o_cur  o_prev ck1g ck1g_b vdd vss tx_shift_dff

* wire estimates
cw_load   load   vss 6f    $ wire estimate, 30 um of met1 along both registers
cw_load_b load_b vss 6f    $ wire estimate, 30 um of met1 along both registers

.ends tx_shift

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt tx_shift_inv in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ 2x for equal edges
.ends tx_shift_inv

.subckt tx_shift_nand2 a b out vdd vss
xmna out a  mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ 2x for the two-high stack
xmnb mid b  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ 2x for the two-high stack
xmpa out a  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ matches the inverter pull-up
xmpb out b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ matches the inverter pull-up
.ends tx_shift_nand2

* Passes a while sel is high and b while it is low.
.subckt tx_shift_mux a b sel sel_b out vdd vss
xmna out sel   a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size, light load
xmpa out sel_b a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size, light load
xmnb out sel_b b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size, light load
xmpb out sel   b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size, light load
.ends tx_shift_mux

* ------------------------------------------------------------------------------
* Master-slave flip-flop, rising edge of ck
* ------------------------------------------------------------------------------

.subckt tx_shift_dff d q ck ck_b vdd vss

* master, open while ck is low
xmn1 m1 ck_b d  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size pass gate
xmp1 m1 ck   d  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size pass gate
xmn2 m2 m1   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ min size
xmp2 m2 m1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 2x for equal edges
xmn3 m3 m2   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, min size
xmp3 m3 m2   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, min size
xmn4 m1 ck   m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size pass gate
xmp4 m1 ck_b m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size pass gate

* slave, open while ck is high
xmn5 s1 ck   m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size pass gate
xmp5 s1 ck_b m2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size pass gate
xmn6 q  s1   vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88  $ drives the next stage and decode
xmp6 q  s1   vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18  $ 2x for equal edges
xmn7 s3 q    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, min size
xmp7 s3 q    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, min size
xmn8 s1 ck_b s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size pass gate
xmp8 s1 ck   s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size pass gate

.ends tx_shift_dff

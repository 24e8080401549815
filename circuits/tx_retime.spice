* ==============================================================================
* tx_retime.spice   Retiming of the tap enables ahead of the mux
* ==============================================================================

.subckt tx_retime eu0 ed0 eu1 ed1 eu2 ed2 eu3 ed3 ou0 od0 ou1 od1 ou2 od2 ou3 od3
+ ck1g ck1g_b reu0 red0 reu1 red1 reu2 red2 reu3 red3 rou0 rod0 rou1 rod1 rou2 rod2
+ rou3 rod3 vdd vss

* even enables, latches open while CK1G is low
xle0u eu0 reu0 ck1g ck1g_b vdd vss tx_retime_latch
xle0d ed0 red0 ck1g ck1g_b vdd vss tx_retime_latch
xle1u eu1 reu1 ck1g ck1g_b vdd vss tx_retime_latch
xle1d ed1 red1 ck1g ck1g_b vdd vss tx_retime_latch
xle2u eu2 reu2 ck1g ck1g_b vdd vss tx_retime_latch
xle2d ed2 red2 ck1g ck1g_b vdd vss tx_retime_latch
xle3u eu3 reu3 ck1g ck1g_b vdd vss tx_retime_latch
xle3d ed3 red3 ck1g ck1g_b vdd vss tx_retime_latch

* odd enables, flip-flops on CK1G rising
xfo0u ou0 rou0 ck1g ck1g_b vdd vss tx_retime_dff
xfo0d od0 rod0 ck1g ck1g_b vdd vss tx_retime_dff
xfo1u ou1 rou1 ck1g ck1g_b vdd vss tx_retime_dff
xfo1d od1 rod1 ck1g ck1g_b vdd vss tx_retime_dff
xfo2u ou2 rou2 ck1g ck1g_b vdd vss tx_retime_dff
xfo2d od2 rod2 ck1g ck1g_b vdd vss tx_retime_dff
xfo3u ou3 rou3 ck1g ck1g_b vdd vss tx_retime_dff
xfo3d od3 rod3 ck1g ck1g_b vdd vss tx_retime_dff

.ends tx_retime

* ------------------------------------------------------------------------------
* Latch, open while ck is low
* ------------------------------------------------------------------------------

.subckt tx_retime_latch d q ck ck_b vdd vss
xmn1 l1 ck_b d   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size pass gate
xmp1 l1 ck   d   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size pass gate
xmn2 l2 l1   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size
xmp2 l2 l1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ 2x for equal edges
xmn3 l3 l2   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ keeper, min size
xmp3 l3 l2   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ keeper, min size
xmn4 l1 ck   l3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size pass gate
xmp4 l1 ck_b l3  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size pass gate
xout l2 q vdd vss tx_retime_out
.ends tx_retime_latch

* ------------------------------------------------------------------------------
* Master-slave flip-flop, rising edge of ck
* ------------------------------------------------------------------------------

.subckt tx_retime_dff d q ck ck_b vdd vss

* master, open while ck is low
xmn1 m1 ck_b d   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size pass gate
xmp1 m1 ck   d   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size pass gate
xmn2 m2 m1   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size
xmp2 m2 m1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ 2x for equal edges
xmn3 m3 m2   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ keeper, min size
xmp3 m3 m2   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ keeper, min size
xmn4 m1 ck   m3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size pass gate
xmp4 m1 ck_b m3  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size pass gate

* slave, open while ck is high
xmn5 s1 ck   m2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size pass gate
xmp5 s1 ck_b m2  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size pass gate
xmn6 s2 s1   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size
xmp6 s2 s1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ 2x for equal edges
xmn7 s3 s2   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ keeper, min size
xmp7 s3 s2   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ keeper, min size
xmn8 s1 ck_b s3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size pass gate
xmp8 s1 ck   s3  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size pass gate

xout s1 q vdd vss tx_retime_out

.ends tx_retime_dff

* ------------------------------------------------------------------------------
* Output delay stage
* ------------------------------------------------------------------------------

* Long channels hold the output at least 100 ps past the clock edge at ff, so
* the mux input stays put until its select window has closed. More delay would
* cut into the setup margin ahead of the window at ss_cold.
.subckt tx_retime_out in q vdd vss
xmn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long channel for delay
xmp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ long channel for delay
xmn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long channel for delay
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ long channel for delay
xmn3 q  n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size
xmp3 q  n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ 2x for equal edges
.ends tx_retime_out

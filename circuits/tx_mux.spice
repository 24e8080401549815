* ==============================================================================
* tx_mux.spice   Half-rate 2:1 enable muxes
* ==============================================================================

.subckt tx_mux reu0 red0 reu1 red1 reu2 red2 reu3 red3 rou0 rod0 rou1 rod1 rou2 rod2
+ rou3 rod3 ck1g ck1g_b up0 dn0 up1 dn1 up2 dn2 up3 dn3 vdd vss

* even while CK1G is high, odd while it is low
xmu0 reu0 rou0 ck1g ck1g_b up0 vdd vss tx_mux_cell
xmd0 red0 rod0 ck1g ck1g_b dn0 vdd vss tx_mux_cell
xmu1 reu1 rou1 ck1g ck1g_b up1 vdd vss tx_mux_cell
xmd1 red1 rod1 ck1g ck1g_b dn1 vdd vss tx_mux_cell
xmu2 reu2 rou2 ck1g ck1g_b up2 vdd vss tx_mux_cell
xmd2 red2 rod2 ck1g ck1g_b dn2 vdd vss tx_mux_cell
xmu3 reu3 rou3 ck1g ck1g_b up3 vdd vss tx_mux_cell
xmd3 red3 rod3 ck1g ck1g_b dn3 vdd vss tx_mux_cell

* wire estimates
cw_up0 up0 vss 4f    $ wire estimate, 20 um of met1 to the predriver
cw_dn0 dn0 vss 4f    $ wire estimate, 20 um of met1 to the predriver
cw_up1 up1 vss 4f    $ wire estimate, 20 um of met1 to the predriver
cw_dn1 dn1 vss 4f    $ wire estimate, 20 um of met1 to the predriver
cw_up2 up2 vss 4f    $ wire estimate, 20 um of met1 to the predriver
cw_dn2 dn2 vss 4f    $ wire estimate, 20 um of met1 to the predriver
cw_up3 up3 vss 4f    $ wire estimate, 20 um of met1 to the predriver
cw_dn3 dn3 vss 4f    $ wire estimate, 20 um of met1 to the predriver

.ends tx_mux

* ------------------------------------------------------------------------------
* Pass-gate mux and buffer
* ------------------------------------------------------------------------------

.subckt tx_mux_cell even odd ck ck_b out vdd vss
xmne sel ck   even vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ 2x to keep the select edge sharp
xmpe sel ck_b even vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ 2x to keep the select edge sharp
xmno sel ck_b odd  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ 2x to keep the select edge sharp
xmpo sel ck   odd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ 2x to keep the select edge sharp
xmn1 mid sel  vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88   $ light load on the pass gates
xmp1 mid sel  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18   $ 2x for equal edges
xmn2 out mid  vss  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58   $ drives the predriver input
xmp2 out mid  vdd  vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 2x for equal edges
.ends tx_mux_cell

* ==============================================================================
* clk_buf.spice   Transmit clock buffers
* ==============================================================================

.subckt clk_buf ck1g_in ck1g_b_in ck500_in ck250_in ck1g ck1g_b ck500 ck250 vdd vss

* matched chains
x1g  ck1g_in   ck1g   vdd vss clk_buf_chain
x1gb ck1g_b_in ck1g_b vdd vss clk_buf_chain
x500 ck500_in  ck500  vdd vss clk_buf_chain
x250 ck250_in  ck250  vdd vss clk_buf_chain

* wire estimates
cw_1g   ck1g   vss 40f    $ wire estimate, 200 um of met2 over shift, retime and mux
cw_1gb  ck1g_b vss 40f    $ wire estimate, routed beside ck1g
cw_500  ck500  vss 10f    $ wire estimate, 50 um of met2 to the load window
cw_250  ck250  vss 10f    $ wire estimate, 50 um of met2 to the load window

.ends clk_buf

* ------------------------------------------------------------------------------
* Four-inverter chain
* ------------------------------------------------------------------------------

.subckt clk_buf_chain in out vdd vss
xmn1 n1  in  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42    $ min size keeps the 50 ohm load light
xmp1 n1  in  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26    $ 2x for equal edges
xmn2 n2  n1  vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58    $ fanout 2.4
xmp2 n2  n1  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58    $ 2x for equal edges
xmn3 n3  n2  vss vss sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.73 as=0.73 pd=5.58  ps=5.58    $ fanout 2.5
xmp3 n3  n2  vdd vdd sky130_fd_pr__pfet_01v8 w=5.0  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 2x for equal edges
xmn4 out n3  vss vss sky130_fd_pr__nfet_01v8 w=6.0  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ about 150 fF of clock load
xmp4 out n3  vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 2x for equal edges
.ends clk_buf_chain

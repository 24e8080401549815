* ==============================================================================
* tx_decode.spice   A-FFE tap enable decode
* ==============================================================================

.subckt tx_decode e_next e_cur e_prev o_next o_cur o_prev tap0 tap2 tap3
+ eu0 ed0 eu1 ed1 eu2 ed2 eu3 ed3 ou0 od0 ou1 od1 ou2 od2 ou3 od3 vdd vss

* complements
xie_n e_next en_b vdd vss tx_decode_inv
xie_c e_cur  ec_b vdd vss tx_decode_inv
xie_p e_prev ep_b vdd vss tx_decode_inv
xio_c o_cur  oc_b vdd vss tx_decode_inv
xio_p o_prev op_b vdd vss tx_decode_inv

* even bit, neighbours o_cur, o_prev, e_prev
xeu0 tap0 e_cur oc_b eu0 vdd vss tx_decode_and3
xed0 tap0 ec_b  o_cur ed0 vdd vss tx_decode_and3
xeu1 ec_b  eu1  vdd vss tx_decode_inv
xed1 eu1   ed1  vdd vss tx_decode_inv
xeu2 tap2 e_cur op_b eu2 vdd vss tx_decode_and3
xed2 tap2 ec_b  o_prev ed2 vdd vss tx_decode_and3
xeu3 tap3 e_cur ep_b eu3 vdd vss tx_decode_and3
xed3 tap3 ec_b  e_prev ed3 vdd vss tx_decode_and3

* odd bit, neighbours e_next, e_cur, o_prev
xou0 tap0 o_cur en_b ou0 vdd vss tx_decode_and3
xod0 tap0 oc_b  e_next od0 vdd vss tx_decode_and3
xou1 oc_b  ou1  vdd vss tx_decode_inv
xod1 ou1   od1  vdd vss tx_decode_inv
xou2 tap2 o_cur ec_b ou2 vdd vss tx_decode_and3
xod2 tap2 oc_b  e_cur od2 vdd vss tx_decode_and3
xou3 tap3 o_cur op_b ou3 vdd vss tx_decode_and3
xod3 tap3 oc_b  o_prev od3 vdd vss tx_decode_and3

* o_next stays unconnected because the odd bit's successor is e_next

.ends tx_decode

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt tx_decode_inv in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ 2x for equal edges
.ends tx_decode_inv

.subckt tx_decode_and3 a b c out vdd vss
xmna out_b a  na  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ three-high stack
xmnb na    b  nb  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ three-high stack
xmnc nb    c  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ three-high stack
xmpa out_b a  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ matches the inverter pull-up
xmpb out_b b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ matches the inverter pull-up
xmpc out_b c  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ matches the inverter pull-up
xmno out   out_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size
xmpo out   out_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ 2x for equal edges
.ends tx_decode_and3

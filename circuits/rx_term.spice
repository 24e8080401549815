* ==============================================================================
* rx_term.spice   Trimmed 50 ohm split termination
* ==============================================================================

* ------------------------------------------------------------------------------
* Pull-down and pull-up trim units
* ------------------------------------------------------------------------------

* The trim switch shorts the rail end of the leg instead of opening it. An off
* switch then sees a third of the pad swing and shows a tenth of its capacitance.
.subckt rx_term_down pad hold en vss units=1

xra  pad  mid  vss sky130_fd_pr__res_high_po w=0.35 l=3.8  m={units}                                         $ 4.74 kohm a unit at tt
xrb  mid  hold vss sky130_fd_pr__res_high_po w=0.35 l=1.6  m={units}                                         $ 2.56 kohm, a third of the off leg
xmn  mid  en   vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.087 pd=1.18 ps=1.18 m={4*units}   $ 8 % of the on leg at ss, shared drains

.ends rx_term_down

.subckt rx_term_up pad hold en_b vdd vss units=1

xra  pad  mid  vss sky130_fd_pr__res_high_po w=0.35 l=3.8  m={units}                                         $ mirror of the pull-down unit
xrb  mid  hold vss sky130_fd_pr__res_high_po w=0.35 l=1.6  m={units}
xmp  mid  en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 m={4*units}  $ same share as the NMOS at ss

.ends rx_term_up

* ------------------------------------------------------------------------------
* Termination
* ------------------------------------------------------------------------------

* Every leg is a pull-up and pull-down pair, so the Thevenin voltage is VDD/2
* and the vtt port is left unconnected inside.
.subckt rx_term pad vtt odt_en t0 t1 t2 t3 t4 t5 vdd vss

* read-mode enable
xmn_od odt_b odt_en vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ static, drives the hold PMOS gates
xmp_od odt_b odt_en vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_oe odt   odt_b  vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ buffered copy for the NMOS gates
xmp_oe odt   odt_b  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold switches, carrying every leg whose trim switch is off
xmn_hold hold_dn odt   vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=32    $ 8 % of the leg at code 0 at ss
xmp_hold hold_up odt_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=128   $ 4x the NMOS

* trim enables
xg0 t0 odt e0 e0_b vdd vss rx_term_gate
xg1 t1 odt e1 e1_b vdd vss rx_term_gate
xg2 t2 odt e2 e2_b vdd vss rx_term_gate
xg3 t3 odt e3 e3_b vdd vss rx_term_gate
xg4 t4 odt e4 e4_b vdd vss rx_term_gate
xg5 t5 odt e5 e5_b vdd vss rx_term_gate

* binary trim, pull-down half
xd0 pad hold_dn e0 vss rx_term_down units=1
xd1 pad hold_dn e1 vss rx_term_down units=2
xd2 pad hold_dn e2 vss rx_term_down units=4
xd3 pad hold_dn e3 vss rx_term_down units=8
xd4 pad hold_dn e4 vss rx_term_down units=16
xd5 pad hold_dn e5 vss rx_term_down units=32

* binary trim, pull-up half
xu0 pad hold_up e0_b vdd vss rx_term_up units=1
xu1 pad hold_up e1_b vdd vss rx_term_up units=2
xu2 pad hold_up e2_b vdd vss rx_term_up units=4
xu3 pad hold_up e3_b vdd vss rx_term_up units=8
xu4 pad hold_up e4_b vdd vss rx_term_up units=16
xu5 pad hold_up e5_b vdd vss rx_term_up units=32

* wire estimates
cw_pad pad vss 4f    $ wire estimate, 30 um of met3 across the leg array

.ends rx_term

* ------------------------------------------------------------------------------
* Trim bit gate
* ------------------------------------------------------------------------------

.subckt rx_term_gate bit odt en en_b vdd vss

* nand
xmn1 en_b bit mid  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ static, sized for leak margin only
xmn2 mid  odt vss  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 en_b bit vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 en_b odt vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inverter
xmn3 en   en_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3 en   en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends rx_term_gate

* ==============================================================================
* rx_termcal.spice   Termination replica and ZQ comparator
* ==============================================================================

* ------------------------------------------------------------------------------
* Replica trim units
* ------------------------------------------------------------------------------

* Four series copies of each rx_term resistor and a quarter of its switch, so
* every unit is exactly four times the rx_term unit, heads included.
.subckt rx_termcal_down zq hold en vss units=1

xra1 zq   a1   vss sky130_fd_pr__res_high_po w=0.35 l=3.8 m={units}                                          $ rx_term unit resistors
xra2 a1   a2   vss sky130_fd_pr__res_high_po w=0.35 l=3.8 m={units}
xra3 a2   a3   vss sky130_fd_pr__res_high_po w=0.35 l=3.8 m={units}
xra4 a3   mid  vss sky130_fd_pr__res_high_po w=0.35 l=3.8 m={units}
xrb1 mid  b1   vss sky130_fd_pr__res_high_po w=0.35 l=1.6 m={units}
xrb2 b1   b2   vss sky130_fd_pr__res_high_po w=0.35 l=1.6 m={units}
xrb3 b2   b3   vss sky130_fd_pr__res_high_po w=0.35 l=1.6 m={units}
xrb4 b3   hold vss sky130_fd_pr__res_high_po w=0.35 l=1.6 m={units}
xmn  mid  en   vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.087 pd=1.18 ps=1.18 m={units}   $ one of the four rx_term fingers

.ends rx_termcal_down

.subckt rx_termcal_up zq hold en_b vdd vss units=1

xra1 zq   a1   vss sky130_fd_pr__res_high_po w=0.35 l=3.8 m={units}
xra2 a1   a2   vss sky130_fd_pr__res_high_po w=0.35 l=3.8 m={units}
xra3 a2   a3   vss sky130_fd_pr__res_high_po w=0.35 l=3.8 m={units}
xra4 a3   mid  vss sky130_fd_pr__res_high_po w=0.35 l=3.8 m={units}
xrb1 mid  b1   vss sky130_fd_pr__res_high_po w=0.35 l=1.6 m={units}
xrb2 b1   b2   vss sky130_fd_pr__res_high_po w=0.35 l=1.6 m={units}
xrb3 b2   b3   vss sky130_fd_pr__res_high_po w=0.35 l=1.6 m={units}
xrb4 b3   hold vss sky130_fd_pr__res_high_po w=0.35 l=1.6 m={units}
xmp  mid  en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 m={units}

.ends rx_termcal_up

* ------------------------------------------------------------------------------
* StrongARM comparator with SR latch
* ------------------------------------------------------------------------------

.subckt rx_termcal_comp inp inn clk q vdd vss

* input pair and tail
xmt  tail clk  vss  vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ fast decision, speed is not needed
xm1  d1   inp  tail vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58   $ long pair for low offset
xm2  d2   inn  tail vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58

* regeneration
xm3  outn outp d1   vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4  outp outn d2   vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5  outn outp vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6  outp outn vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
xmr1 outn clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmr2 outp clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmr3 d1   clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmr4 d2   clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* output buffers
* The latch is driven through two inverters on each side, because its state
* loads outn and outp unequally and held the last decision over up to 18 mV.
xbn1 outn_inv outn     vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ minimum, the same gate load on outn and outp
xbp1 outn_inv outn     vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2 outn_buf outn_inv vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ twice the first stage, drives one latch gate pair
xbp2 outn_buf outn_inv vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn3 outp_inv outp     vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbp3 outp_inv outp     vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn4 outp_buf outp_inv vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp4 outp_buf outp_inv vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nand SR latch, q high when inp is above inn
xl1n1 q    outn_buf l1   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xl1n2 l1   qb       vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xl1p1 q    outn_buf vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xl1p2 q    qb       vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xl2n1 qb   outp_buf l2   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xl2n2 l2   q        vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xl2p1 qb   outp_buf vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xl2p2 qb   q        vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends rx_termcal_comp

* ------------------------------------------------------------------------------
* Calibration front end
* ------------------------------------------------------------------------------

.subckt rx_termcal zq vtt t0 t1 t2 t3 t4 t5 cal_clk cal_swap cal_out vdd vss

* code buffers
xb0 t0 e0 e0_b vdd vss rx_termcal_buf
xb1 t1 e1 e1_b vdd vss rx_termcal_buf
xb2 t2 e2 e2_b vdd vss rx_termcal_buf
xb3 t3 e3 e3_b vdd vss rx_termcal_buf
xb4 t4 e4 e4_b vdd vss rx_termcal_buf
xb5 t5 e5 e5_b vdd vss rx_termcal_buf
xbs cal_swap swap swap_b vdd vss rx_termcal_buf

* replica hold switches, always on
xmn_hold hold_dn vdd vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8    $ quarter of the rx_term hold switch
xmp_hold hold_up vss vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=32

* replica trim, pull-down half
xd0 zq hold_dn e0 vss rx_termcal_down units=1
xd1 zq hold_dn e1 vss rx_termcal_down units=2
xd2 zq hold_dn e2 vss rx_termcal_down units=4
xd3 zq hold_dn e3 vss rx_termcal_down units=8
xd4 zq hold_dn e4 vss rx_termcal_down units=16
xd5 zq hold_dn e5 vss rx_termcal_down units=32

* replica trim, pull-up half
xu0 zq hold_up e0_b vdd vss rx_termcal_up units=1
xu1 zq hold_up e1_b vdd vss rx_termcal_up units=2
xu2 zq hold_up e2_b vdd vss rx_termcal_up units=4
xu3 zq hold_up e3_b vdd vss rx_termcal_up units=8
xu4 zq hold_up e4_b vdd vss rx_termcal_up units=16
xu5 zq hold_up e5_b vdd vss rx_termcal_up units=32

* reference, midway between vdd and vtt
xrd1 vdd  ref  vss sky130_fd_pr__res_high_po w=0.35 l=30 m=1    $ 30 kohm, 15 uA at 1.8 V
xrd2 ref  vtt  vss sky130_fd_pr__res_high_po w=0.35 l=30 m=1
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1          $ 0.8 pF holds ref against kickback


* input swap
xs1n zq   swap_b inp vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ inputs near 1.35 V, PMOS carries
xs1p zq   swap   inp vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n ref  swap_b inn vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p ref  swap   inn vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n ref  swap   inp vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p ref  swap_b inp vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4n zq   swap   inn vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4p zq   swap_b inn vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator and output
xcomp inp inn clk q vdd vss rx_termcal_comp
xck cal_clk clk clk_b vdd vss rx_termcal_buf
xout q cal_out cal_out_b vdd vss rx_termcal_buf

* wire estimates
cw_zq  zq  vss 20f    $ wire estimate, 150 um of met3 to the ZQ pad
cw_inp inp vss 3f     $ wire estimate, 20 um of met1 to the comparator
cw_inn inn vss 3f     $ wire estimate, 20 um of met1 to the comparator

.ends rx_termcal

* ------------------------------------------------------------------------------
* Two-inverter buffer with both phases
* ------------------------------------------------------------------------------

.subckt rx_termcal_buf in out out_b vdd vss

xmn1 out_b in    vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ minimum, static loads
xmp1 out_b in    vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 out   out_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 out   out_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends rx_termcal_buf

* ==============================================================================
* rx_vref.spice   32-tap reference ladder with select
* ==============================================================================

.subckt rx_vref vref vref_mid v0 v1 v2 v3 v4 vdd vss

* ------------------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------------------

* Every segment is the same 210 ohm resistor, so the taps depend on ratios only.
* Taps sit 23 + k segments above vss out of 77, which puts tap 0 at 0.299 VDD
* and tap 31 at 0.701 VDD. The segment between taps 15 and 16 is two halves of
* paired resistors, so vref_mid is exactly VDD/2.

* bottom, 23 segments
xrb1  vss   low1  vss sky130_fd_pr__res_high_po w=5.73 l=2.42   $ 210 ohm, 77 segments draw 111 uA at tt
xrb2  low1  low2  vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrb3  low2  low3  vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrb4  low3  low4  vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrb5  low4  low5  vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrb6  low5  low6  vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrb7  low6  low7  vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrb8  low7  low8  vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrb9  low8  low9  vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrb10 low9  low10 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrb11 low10 low11 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrb12 low11 low12 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrb13 low12 low13 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrb14 low13 low14 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrb15 low14 low15 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrb16 low15 low16 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrb17 low16 low17 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrb18 low17 low18 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrb19 low18 low19 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrb20 low19 low20 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrb21 low20 low21 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrb22 low21 low22 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrb23 low22 tap0  vss sky130_fd_pr__res_high_po w=5.73 l=2.42

* taps 0 to 31
xrs0  tap0  tap1  vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs1  tap1  tap2  vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs2  tap2  tap3  vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs3  tap3  tap4  vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs4  tap4  tap5  vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs5  tap5  tap6  vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs6  tap6  tap7  vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs7  tap7  tap8  vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs8  tap8  tap9  vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs9  tap9  tap10 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs10 tap10 tap11 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs11 tap11 tap12 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs12 tap12 tap13 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs13 tap13 tap14 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs14 tap14 tap15 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrm1  tap15 vref_mid vss sky130_fd_pr__res_high_po w=5.73 l=2.42 m=2    $ half segment
xrm2  vref_mid tap16 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 m=2
xrs16 tap16 tap17 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs17 tap17 tap18 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs18 tap18 tap19 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs19 tap19 tap20 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs20 tap20 tap21 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs21 tap21 tap22 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs22 tap22 tap23 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs23 tap23 tap24 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs24 tap24 tap25 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs25 tap25 tap26 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs26 tap26 tap27 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs27 tap27 tap28 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs28 tap28 tap29 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs29 tap29 tap30 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrs30 tap30 tap31 vss sky130_fd_pr__res_high_po w=5.73 l=2.42

* top, 23 segments
xru1  tap31 high1 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xru2  high1 high2 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xru3  high2 high3 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xru4  high3 high4 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xru5  high4 high5 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xru6  high5 high6 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xru7  high6 high7 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xru8  high7 high8 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xru9  high8 high9 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xru10 high9 high10 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xru11 high10 high11 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xru12 high11 high12 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xru13 high12 high13 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xru14 high13 high14 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xru15 high14 high15 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xru16 high15 high16 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xru17 high16 high17 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xru18 high17 high18 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xru19 high18 high19 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xru20 high19 high20 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xru21 high20 high21 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xru22 high21 high22 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xru23 high22 vdd   vss sky130_fd_pr__res_high_po w=5.73 l=2.42

* decoupling
xcref vref     vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 m=1    $ 2.6 pF, at least 2 pF at every corner
xcmid vref_mid vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 m=1

* ------------------------------------------------------------------------------
* Select
* ------------------------------------------------------------------------------

* code complements
xmi0n  v0_b    v0      vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ static, minimum
xmi0p  v0_b    v0      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmj0n  c0      v0_b    vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xmj0p  c0      v0_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmi1n  v1_b    v1      vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xmi1p  v1_b    v1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmj1n  c1      v1_b    vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xmj1p  c1      v1_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmi2n  v2_b    v2      vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xmi2p  v2_b    v2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmj2n  c2      v2_b    vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xmj2p  c2      v2_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmi3n  v3_b    v3      vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xmi3p  v3_b    v3      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmj3n  c3      v3_b    vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xmj3p  c3      v3_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmi4n  v4_b    v4      vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xmi4p  v4_b    v4      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmj4n  c4      v4_b    vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xmj4p  c4      v4_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* predecode v1 v0
xpa0 v0_b v1_b a0 vdd vss rx_vref_and2
xpa1 c0   v1_b a1 vdd vss rx_vref_and2
xpa2 v0_b c1   a2 vdd vss rx_vref_and2
xpa3 c0   c1   a3 vdd vss rx_vref_and2

* predecode v4 v3 v2
xpb0 v2_b v3_b v4_b b0 vdd vss rx_vref_and3
xpb1 c2   v3_b v4_b b1 vdd vss rx_vref_and3
xpb2 v2_b c3   v4_b b2 vdd vss rx_vref_and3
xpb3 c2   c3   v4_b b3 vdd vss rx_vref_and3
xpb4 v2_b v3_b c4   b4 vdd vss rx_vref_and3
xpb5 c2   v3_b c4   b5 vdd vss rx_vref_and3
xpb6 v2_b c3   c4   b6 vdd vss rx_vref_and3
xpb7 c2   c3   c4   b7 vdd vss rx_vref_and3

* tap switches
xsw0  tap0  vref a0 b0 vdd vss rx_vref_switch
xsw1  tap1  vref a1 b0 vdd vss rx_vref_switch
xsw2  tap2  vref a2 b0 vdd vss rx_vref_switch
xsw3  tap3  vref a3 b0 vdd vss rx_vref_switch
xsw4  tap4  vref a0 b1 vdd vss rx_vref_switch
xsw5  tap5  vref a1 b1 vdd vss rx_vref_switch
xsw6  tap6  vref a2 b1 vdd vss rx_vref_switch
xsw7  tap7  vref a3 b1 vdd vss rx_vref_switch
xsw8  tap8  vref a0 b2 vdd vss rx_vref_switch
xsw9  tap9  vref a1 b2 vdd vss rx_vref_switch
xsw10 tap10 vref a2 b2 vdd vss rx_vref_switch
xsw11 tap11 vref a3 b2 vdd vss rx_vref_switch
xsw12 tap12 vref a0 b3 vdd vss rx_vref_switch
xsw13 tap13 vref a1 b3 vdd vss rx_vref_switch
xsw14 tap14 vref a2 b3 vdd vss rx_vref_switch
xsw15 tap15 vref a3 b3 vdd vss rx_vref_switch
xsw16 tap16 vref a0 b4 vdd vss rx_vref_switch
xsw17 tap17 vref a1 b4 vdd vss rx_vref_switch
xsw18 tap18 vref a2 b4 vdd vss rx_vref_switch
xsw19 tap19 vref a3 b4 vdd vss rx_vref_switch
xsw20 tap20 vref a0 b5 vdd vss rx_vref_switch
xsw21 tap21 vref a1 b5 vdd vss rx_vref_switch
xsw22 tap22 vref a2 b5 vdd vss rx_vref_switch
xsw23 tap23 vref a3 b5 vdd vss rx_vref_switch
xsw24 tap24 vref a0 b6 vdd vss rx_vref_switch
xsw25 tap25 vref a1 b6 vdd vss rx_vref_switch
xsw26 tap26 vref a2 b6 vdd vss rx_vref_switch
xsw27 tap27 vref a3 b6 vdd vss rx_vref_switch
xsw28 tap28 vref a0 b7 vdd vss rx_vref_switch
xsw29 tap29 vref a1 b7 vdd vss rx_vref_switch
xsw30 tap30 vref a2 b7 vdd vss rx_vref_switch
xsw31 tap31 vref a3 b7 vdd vss rx_vref_switch

* wire estimates
cw_vref vref     vss 20f    $ wire estimate, 150 um of met2 to both slicers
cw_mid  vref_mid vss 10f    $ wire estimate, 80 um of met2 to the strobe receiver

.ends rx_vref

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt rx_vref_and2 a b y vdd vss

xmn1   y_b     a       mid     vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ static, minimum stack
xmn2   mid     b       vss     vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp1   y_b     a       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp2   y_b     b       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn3   y       y_b     vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xmp3   y       y_b     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends rx_vref_and2

.subckt rx_vref_and3 a b c y vdd vss

xmn1   y_b     a       m1      vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ static, three-high stack
xmn2   m1      b       m2      vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
xmn3   m2      c       vss     vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
xmp1   y_b     a       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp2   y_b     b       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp3   y_b     c       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn4   y       y_b     vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xmp4   y       y_b     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends rx_vref_and3

.subckt rx_vref_switch tap vref a b vdd vss

* select
xmn1   sel_b   a       mid     vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn2   mid     b       vss     vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp1   sel_b   a       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp2   sel_b   b       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn3   sel     sel_b   vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xmp3   sel     sel_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* transmission gate
xmn4   tap     sel     vref    vss  sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ well under the tap impedance of 4 kohm
xmp4   tap     sel_b   vref    vdd  sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ carries the upper taps

.ends rx_vref_switch

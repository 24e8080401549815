* ==============================================================================
* tx_predrv.spice   Gated predrivers for the driver leg groups
* ==============================================================================

.subckt tx_predrv up0 dn0 up1 dn1 up2 dn2 up3 dn3 tx_en pg0 ng0 pg1 ng1 pg2 ng2 pg3 ng3 vdd vss

* Each chain is sized for one leg and placed once per leg of its group, so
* every tap sees the same delay and edge rate.

* A0 precursor, 1 leg
xpu0a up0 tx_en pg0 vdd vss tx_predrv_pull_up
xpd0a dn0 tx_en ng0 vdd vss tx_predrv_pull_down

* A1 main, 5 legs
xpu1a up1 tx_en pg1 vdd vss tx_predrv_pull_up
xpu1b up1 tx_en pg1 vdd vss tx_predrv_pull_up
xpu1c up1 tx_en pg1 vdd vss tx_predrv_pull_up
xpu1d up1 tx_en pg1 vdd vss tx_predrv_pull_up
xpu1e up1 tx_en pg1 vdd vss tx_predrv_pull_up
xpd1a dn1 tx_en ng1 vdd vss tx_predrv_pull_down
xpd1b dn1 tx_en ng1 vdd vss tx_predrv_pull_down
xpd1c dn1 tx_en ng1 vdd vss tx_predrv_pull_down
xpd1d dn1 tx_en ng1 vdd vss tx_predrv_pull_down
xpd1e dn1 tx_en ng1 vdd vss tx_predrv_pull_down

* A2 postcursor 1, 3 legs
xpu2a up2 tx_en pg2 vdd vss tx_predrv_pull_up
xpu2b up2 tx_en pg2 vdd vss tx_predrv_pull_up
xpu2c up2 tx_en pg2 vdd vss tx_predrv_pull_up
xpd2a dn2 tx_en ng2 vdd vss tx_predrv_pull_down
xpd2b dn2 tx_en ng2 vdd vss tx_predrv_pull_down
xpd2c dn2 tx_en ng2 vdd vss tx_predrv_pull_down

* A3 postcursor 2, 1 leg
xpu3a up3 tx_en pg3 vdd vss tx_predrv_pull_up
xpd3a dn3 tx_en ng3 vdd vss tx_predrv_pull_down

* wire estimates, the link to the driver's gate tracks alone
* The tracks along the legs are in the driver's extraction.
cw_pg0 pg0 vss 2f    $ wire estimate, 20 um met2 link
cw_ng0 ng0 vss 2f    $ wire estimate, 20 um met2 link
cw_pg1 pg1 vss 2f    $ wire estimate, 20 um met2 link
cw_ng1 ng1 vss 2f    $ wire estimate, 20 um met2 link
cw_pg2 pg2 vss 2f    $ wire estimate, 20 um met2 link
cw_ng2 ng2 vss 2f    $ wire estimate, 20 um met2 link
cw_pg3 pg3 vss 2f    $ wire estimate, 20 um met2 link
cw_ng3 ng3 vss 2f    $ wire estimate, 20 um met2 link

.ends tx_predrv

* ------------------------------------------------------------------------------
* Pull-up chain, pg = NOT(up AND tx_en)
* ------------------------------------------------------------------------------

* Both chains reach mid-rail about 160 ps after their input at tt, and the
* pull-up and pull-down gates of a segment cross within 15 ps of each other.

.subckt tx_predrv_pull_up up tx_en pg vdd vss

* gate
xmn1a a   up    x   vss sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ series pair, input load about 3 fF per leg
xmn1b x   tx_en vss vss sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ matches its series partner
xmp1a a   up    vdd vdd sky130_fd_pr__pfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ balanced against the stack
xmp1b a   tx_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ equal pair, holds pg high when disabled

* taper
xmn2  b   a     vss vss sky130_fd_pr__nfet_01v8 w=1.80 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18   $ fanout about 3
xmp2  b   a     vdd vdd sky130_fd_pr__pfet_01v8 w=1.80 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18   $ fanout about 3
xmn3  pg  b     vss vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 m=2 ad=0.290 as=0.580 pd=2.29 ps=4.58   $ 2 x 2 um, pg falls in about 40 ps
xmp3  pg  b     vdd vdd sky130_fd_pr__pfet_01v8 w=4.50 l=0.15 m=2 ad=0.653 as=1.305 pd=4.79 ps=9.58   $ 2 x 4.5 um, turn-off about 20 ps ahead of turn-on

.ends tx_predrv_pull_up

* ------------------------------------------------------------------------------
* Pull-down chain, ng = dn AND tx_en
* ------------------------------------------------------------------------------

* The gate is kept near minimum width and loaded by a large inverter, which
* matches the delay of this two-stage chain to the three-stage pull-up chain.

.subckt tx_predrv_pull_down dn tx_en ng vdd vss

* gate
xmn1a a   dn    x   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, delays turn-on
xmn1b x   tx_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, delays turn-on
xmp1a a   dn    vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68   $ sets the turn-off delay
xmp1b a   tx_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68   $ equal pair, holds ng low when disabled

* output
xmn2  ng  a     vss vss sky130_fd_pr__nfet_01v8 w=2.50 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ ng falls in about 40 ps
xmp2  ng  a     vdd vdd sky130_fd_pr__pfet_01v8 w=3.50 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58   $ ng rises in about 60 ps

.ends tx_predrv_pull_down

* ==============================================================================
* tx_driver.spice   Ten-leg summing driver of 320 ohm segments
* ==============================================================================

.subckt tx_driver pad pg0 ng0 pg1 ng1 pg2 ng2 pg3 ng3 vdd vss

* A0 precursor
xleg0  pad pg0 ng0 vdd vss tx_driver_leg

* A1 main
xleg1  pad pg1 ng1 vdd vss tx_driver_leg
xleg2  pad pg1 ng1 vdd vss tx_driver_leg
xleg3  pad pg1 ng1 vdd vss tx_driver_leg
xleg4  pad pg1 ng1 vdd vss tx_driver_leg
xleg5  pad pg1 ng1 vdd vss tx_driver_leg

* A2 postcursor 1
xleg6  pad pg2 ng2 vdd vss tx_driver_leg
xleg7  pad pg2 ng2 vdd vss tx_driver_leg
xleg8  pad pg2 ng2 vdd vss tx_driver_leg

* A3 postcursor 2
xleg9  pad pg3 ng3 vdd vss tx_driver_leg

.ends tx_driver

* ------------------------------------------------------------------------------
* One 320 ohm leg
* ------------------------------------------------------------------------------

* Fingers share their drains in pairs to halve the drain junction on the pad.
* The pull-down is low-threshold, which cuts its width and the pad capacitance.

.subckt tx_driver_leg pad pg ng vdd vss
xmp pad pg vdd vdd sky130_fd_pr__pfet_01v8     w=3.21 l=0.15 m=6 ad=0.5297 as=0.6848 pd=3.540 ps=4.707   $ 6 x 3.21 um, 320 ohm at VTT, tt
xmn pad ng vss vss sky130_fd_pr__nfet_01v8_lvt w=2.78 l=0.15 m=2 ad=0.4587 as=0.8618 pd=3.110 ps=6.180   $ 2 x 2.78 um, 320 ohm at VTT, tt
.ends tx_driver_leg

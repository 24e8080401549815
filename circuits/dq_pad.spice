* ==============================================================================
* dq_pad.spice   Pad parasitic and ESD diodes
* ==============================================================================

.subckt dq_pad pad vdd vss

* pad parasitic
* The kit has no pad device, so the pad is carried as a plain capacitor.
cpad_parasitic pad vss 200f    $ bond pad and its metal stack

* ESD diodes
* The kit's ESD variants put the diode's series resistance outside the junction.
* The plain diodes carry about 1 pohm inside, which stalls every transient that
* holds a pad (4 ns of strobe path took 4 minutes instead of 6 s).
xdesd_vss vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=19.5 perim=43.0    $ 1.5 x 20 um stripe, area 1.54x in the model, about 30 fF at VTT
xdesd_vdd pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=31.2 perim=44.8    $ 2.4 x 20 um stripe, area 1.54x in the model, about 30 fF at VTT

.ends dq_pad

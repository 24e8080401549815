Resistor to VTT for the DC wrdata reader tests
* ==============================================================================
* r48_dc.sp   DC sweep wrdata sample for the reader tests
* ==============================================================================

vpad pad 0   0.9
r1   pad vtt 48
vtt  vtt 0   0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vpad 0.55 1.25 0.05
let ipad = -i(vpad)
wrdata r48_dc.txt ipad
quit
.endc

.end

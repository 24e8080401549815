RC shunt for the AC wrdata reader tests
* ==============================================================================
* rc_ac.sp   AC wrdata sample for the reader tests
* ==============================================================================

i1 0   pad dc 0 ac 1
r1 pad 0   50
c1 pad 0   0.45p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 5 0.5g 2g
wrdata rc_ac.txt v(pad)
quit
.endc

.end

RC step for the wrdata reader tests
* ==============================================================================
* rc_tran.sp   Transient wrdata sample for the reader tests
* ==============================================================================

v1 in  0   pulse(0 1.8 0.1n 0.1n 0.1n 1n 2n)
r1 in  out 1k
c1 out 0   0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.05n 1n
wrdata rc_tran.txt v(in) v(out)
quit
.endc

.end

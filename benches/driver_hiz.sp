driver_hiz bench
* ==============================================================================
* driver_hiz.sp   Pad capacitance of the high-impedance summing driver
* ==============================================================================
*
* The driver alone, every PMOS gate at VDD and every NMOS gate at VSS, its pad
* held at VTT = VDD/2 by a source carrying 1 V of AC. The source's current at
* 1 GHz (the Nyquist frequency of 2 Gb/s) is the pad's admittance; its
* imaginary part over 2 pi f is the capacitance that the driver hangs on the
* pad, as in the lane's pad-load run.

.param vtt = {vdd/2}

vss  vss 0   0
vdd  vdd 0   {vdd}
vpad pad 0   dc {vtt} ac 1

*     pad pg0 ng0 pg1 ng1 pg2 ng2 pg3 ng3 vdd vss
xdut  pad vdd vss vdd vss vdd vss vdd vss vdd vss tx_driver

.control
ac lin 1 1e9 1e9
let ypad = -i(vpad)
let pad_cap_ff = imag(ypad) / (2 * pi * frequency) * 1e15
let pad_g_us = real(ypad) * 1e6
print pad_cap_ff
print pad_g_us

* ------------------------------------------------------------------------------
* CPU time
* ------------------------------------------------------------------------------

* rusage reports wall time in this build, so the CPU time is read from the
* record of the ngspice process, the parent of the shell.
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); t = open('/proc/%s/stat' % s[1]).read().rsplit(')', 1)[1].split(); print('cpu_s = %.1f' % ((int(t[11]) + int(t[12])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end

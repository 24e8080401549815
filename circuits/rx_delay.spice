* ==============================================================================
* rx_delay.spice   64-code switched-load strobe delay line
* ==============================================================================

.subckt rx_delay in out c0 c1 c2 c3 c4 c5 vdd vss

* ------------------------------------------------------------------------------
* Code decode
* ------------------------------------------------------------------------------

* binary complements
xmnc0b      c0b    c0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmpc0b      c0b    c0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmnc1b      c1b    c1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmpc1b      c1b    c1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmnc2b      c2b    c2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmpc2b      c2b    c2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmnc3b      c3b    c3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmpc3b      c3b    c3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size

* thermometer of c5 c4
xmnor4      t0b    c4     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmnor5      t0b    c5     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmpor4      nor    c4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmpor5      t0b    c5     nor    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmnt0       t0     t0b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmpt0       t0     t0b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmnt1b      t1b    c5     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmpt1b      t1b    c5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmnt1       t1     t1b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmpt1       t1     t1b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmnand4     nand   c4     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmnand5     t2b    c5     nand   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmpand4     t2b    c4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmpand5     t2b    c5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmnt2       t2     t2b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmpt2       t2     t2b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size

* ------------------------------------------------------------------------------
* Inverter chain
* ------------------------------------------------------------------------------

* n0 and n17 are unloaded, so the first and last loaded stages see the same
* input edge and output load as the others.

* input stage
xmn0        n0     in     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ same as xmn1
xmp0        n0     in     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.10 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78   $ same as xmp1

* loaded stages
xmn1        n1     n0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ sets the unit step with the load
xmp1        n1     n0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.10 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78   $ 2.5x, balances rising and falling steps
xmn2        n2     n1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ same as xmn1
xmp2        n2     n1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.10 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78   $ same as xmp1
xmn3        n3     n2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ same as xmn1
xmp3        n3     n2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.10 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78   $ same as xmp1
xmn4        n4     n3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ same as xmn1
xmp4        n4     n3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.10 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78   $ same as xmp1
xmn5        n5     n4     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ same as xmn1
xmp5        n5     n4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.10 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78   $ same as xmp1
xmn6        n6     n5     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ same as xmn1
xmp6        n6     n5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.10 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78   $ same as xmp1
xmn7        n7     n6     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ same as xmn1
xmp7        n7     n6     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.10 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78   $ same as xmp1
xmn8        n8     n7     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ same as xmn1
xmp8        n8     n7     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.10 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78   $ same as xmp1
xmn9        n9     n8     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ same as xmn1
xmp9        n9     n8     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.10 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78   $ same as xmp1
xmn10       n10    n9     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ same as xmn1
xmp10       n10    n9     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.10 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78   $ same as xmp1
xmn11       n11    n10    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ same as xmn1
xmp11       n11    n10    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.10 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78   $ same as xmp1
xmn12       n12    n11    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ same as xmn1
xmp12       n12    n11    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.10 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78   $ same as xmp1
xmn13       n13    n12    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ same as xmn1
xmp13       n13    n12    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.10 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78   $ same as xmp1
xmn14       n14    n13    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ same as xmn1
xmp14       n14    n13    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.10 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78   $ same as xmp1
xmn15       n15    n14    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ same as xmn1
xmp15       n15    n14    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.10 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78   $ same as xmp1
xmn16       n16    n15    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ same as xmn1
xmp16       n16    n15    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.10 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78   $ same as xmp1

* unloaded end stage and output buffer
xmn17       n17    n16    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ same as xmn1
xmp17       n17    n16    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.10 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78   $ same as xmp1
xmn18       n18    n17    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ same as xmn1
xmp18       n18    n17    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.10 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78   $ same as xmp1
xmn19       out    n18    vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ drives the divider input
xmp19       out    n18    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.20 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98   $ 2.5x for equal edges

* ------------------------------------------------------------------------------
* Switched loads
* ------------------------------------------------------------------------------

* Each unit is a transmission gate to an NMOS and a PMOS gate load, so the
* stored node follows the line at both rails and keeps no history of idle time.
* Every group is spread over the loaded nodes, so a segment and the fifteen
* binary units it replaces load the line in the same pattern.

* segment 0
xmnss0n1    n1     t0     ls0n1  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size, little drain on an idle node
xmpss0n1    n1     t0b    ls0n1  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min size, little drain on an idle node
xmncs0n1    vss    ls0n1  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ inverts above VTN, sets the step
xmpcs0n1    vdd    ls0n1  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ inverts below VDD-VTP, flattens the sum
xmnss0n2    n2     t0     ls0n2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss0n2    n2     t0b    ls0n2  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs0n2    vss    ls0n2  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs0n2    vdd    ls0n2  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss0n3    n3     t0     ls0n3  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss0n3    n3     t0b    ls0n3  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs0n3    vss    ls0n3  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs0n3    vdd    ls0n3  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss0n4    n4     t0     ls0n4  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss0n4    n4     t0b    ls0n4  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs0n4    vss    ls0n4  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs0n4    vdd    ls0n4  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss0n5    n5     t0     ls0n5  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss0n5    n5     t0b    ls0n5  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs0n5    vss    ls0n5  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs0n5    vdd    ls0n5  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss0n6    n6     t0     ls0n6  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss0n6    n6     t0b    ls0n6  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs0n6    vss    ls0n6  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs0n6    vdd    ls0n6  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss0n7    n7     t0     ls0n7  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss0n7    n7     t0b    ls0n7  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs0n7    vss    ls0n7  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs0n7    vdd    ls0n7  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss0n8    n8     t0     ls0n8  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss0n8    n8     t0b    ls0n8  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs0n8    vss    ls0n8  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs0n8    vdd    ls0n8  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss0n9    n9     t0     ls0n9  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss0n9    n9     t0b    ls0n9  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs0n9    vss    ls0n9  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs0n9    vdd    ls0n9  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss0n10   n10    t0     ls0n10 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss0n10   n10    t0b    ls0n10 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs0n10   vss    ls0n10 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs0n10   vdd    ls0n10 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss0n11   n11    t0     ls0n11 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss0n11   n11    t0b    ls0n11 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs0n11   vss    ls0n11 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs0n11   vdd    ls0n11 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss0n12   n12    t0     ls0n12 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss0n12   n12    t0b    ls0n12 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs0n12   vss    ls0n12 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs0n12   vdd    ls0n12 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss0n13   n13    t0     ls0n13 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss0n13   n13    t0b    ls0n13 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs0n13   vss    ls0n13 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs0n13   vdd    ls0n13 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss0n14   n14    t0     ls0n14 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss0n14   n14    t0b    ls0n14 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs0n14   vss    ls0n14 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs0n14   vdd    ls0n14 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss0n15   n15    t0     ls0n15 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss0n15   n15    t0b    ls0n15 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs0n15   vss    ls0n15 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs0n15   vdd    ls0n15 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss0n16   n16    t0     ls0n16 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss0n16   n16    t0b    ls0n16 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs0n16   vss    ls0n16 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs0n16   vdd    ls0n16 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit

* segment 1
xmnss1n1    n1     t1     ls1n1  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss1n1    n1     t1b    ls1n1  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs1n1    vss    ls1n1  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs1n1    vdd    ls1n1  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss1n2    n2     t1     ls1n2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss1n2    n2     t1b    ls1n2  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs1n2    vss    ls1n2  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs1n2    vdd    ls1n2  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss1n3    n3     t1     ls1n3  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss1n3    n3     t1b    ls1n3  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs1n3    vss    ls1n3  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs1n3    vdd    ls1n3  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss1n4    n4     t1     ls1n4  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss1n4    n4     t1b    ls1n4  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs1n4    vss    ls1n4  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs1n4    vdd    ls1n4  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss1n5    n5     t1     ls1n5  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss1n5    n5     t1b    ls1n5  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs1n5    vss    ls1n5  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs1n5    vdd    ls1n5  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss1n6    n6     t1     ls1n6  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss1n6    n6     t1b    ls1n6  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs1n6    vss    ls1n6  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs1n6    vdd    ls1n6  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss1n7    n7     t1     ls1n7  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss1n7    n7     t1b    ls1n7  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs1n7    vss    ls1n7  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs1n7    vdd    ls1n7  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss1n8    n8     t1     ls1n8  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss1n8    n8     t1b    ls1n8  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs1n8    vss    ls1n8  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs1n8    vdd    ls1n8  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss1n9    n9     t1     ls1n9  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss1n9    n9     t1b    ls1n9  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs1n9    vss    ls1n9  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs1n9    vdd    ls1n9  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss1n10   n10    t1     ls1n10 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss1n10   n10    t1b    ls1n10 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs1n10   vss    ls1n10 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs1n10   vdd    ls1n10 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss1n11   n11    t1     ls1n11 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss1n11   n11    t1b    ls1n11 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs1n11   vss    ls1n11 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs1n11   vdd    ls1n11 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss1n12   n12    t1     ls1n12 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss1n12   n12    t1b    ls1n12 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs1n12   vss    ls1n12 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs1n12   vdd    ls1n12 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss1n13   n13    t1     ls1n13 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss1n13   n13    t1b    ls1n13 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs1n13   vss    ls1n13 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs1n13   vdd    ls1n13 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss1n14   n14    t1     ls1n14 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss1n14   n14    t1b    ls1n14 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs1n14   vss    ls1n14 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs1n14   vdd    ls1n14 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss1n15   n15    t1     ls1n15 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss1n15   n15    t1b    ls1n15 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs1n15   vss    ls1n15 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs1n15   vdd    ls1n15 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss1n16   n16    t1     ls1n16 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss1n16   n16    t1b    ls1n16 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs1n16   vss    ls1n16 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs1n16   vdd    ls1n16 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit

* segment 2
xmnss2n1    n1     t2     ls2n1  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss2n1    n1     t2b    ls2n1  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs2n1    vss    ls2n1  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs2n1    vdd    ls2n1  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss2n2    n2     t2     ls2n2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss2n2    n2     t2b    ls2n2  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs2n2    vss    ls2n2  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs2n2    vdd    ls2n2  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss2n3    n3     t2     ls2n3  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss2n3    n3     t2b    ls2n3  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs2n3    vss    ls2n3  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs2n3    vdd    ls2n3  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss2n4    n4     t2     ls2n4  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss2n4    n4     t2b    ls2n4  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs2n4    vss    ls2n4  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs2n4    vdd    ls2n4  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss2n5    n5     t2     ls2n5  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss2n5    n5     t2b    ls2n5  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs2n5    vss    ls2n5  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs2n5    vdd    ls2n5  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss2n6    n6     t2     ls2n6  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss2n6    n6     t2b    ls2n6  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs2n6    vss    ls2n6  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs2n6    vdd    ls2n6  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss2n7    n7     t2     ls2n7  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss2n7    n7     t2b    ls2n7  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs2n7    vss    ls2n7  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs2n7    vdd    ls2n7  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss2n8    n8     t2     ls2n8  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss2n8    n8     t2b    ls2n8  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs2n8    vss    ls2n8  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs2n8    vdd    ls2n8  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss2n9    n9     t2     ls2n9  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss2n9    n9     t2b    ls2n9  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs2n9    vss    ls2n9  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs2n9    vdd    ls2n9  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss2n10   n10    t2     ls2n10 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss2n10   n10    t2b    ls2n10 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs2n10   vss    ls2n10 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs2n10   vdd    ls2n10 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss2n11   n11    t2     ls2n11 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss2n11   n11    t2b    ls2n11 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs2n11   vss    ls2n11 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs2n11   vdd    ls2n11 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss2n12   n12    t2     ls2n12 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss2n12   n12    t2b    ls2n12 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs2n12   vss    ls2n12 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs2n12   vdd    ls2n12 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss2n13   n13    t2     ls2n13 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss2n13   n13    t2b    ls2n13 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs2n13   vss    ls2n13 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs2n13   vdd    ls2n13 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss2n14   n14    t2     ls2n14 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss2n14   n14    t2b    ls2n14 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs2n14   vss    ls2n14 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs2n14   vdd    ls2n14 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss2n15   n15    t2     ls2n15 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss2n15   n15    t2b    ls2n15 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs2n15   vss    ls2n15 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs2n15   vdd    ls2n15 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnss2n16   n16    t2     ls2n16 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpss2n16   n16    t2b    ls2n16 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncs2n16   vss    ls2n16 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcs2n16   vdd    ls2n16 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit

* bit 3
xmnsb3n1    n1     c3     lb3n1  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpsb3n1    n1     c3b    lb3n1  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncb3n1    vss    lb3n1  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcb3n1    vdd    lb3n1  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnsb3n4    n4     c3     lb3n4  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpsb3n4    n4     c3b    lb3n4  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncb3n4    vss    lb3n4  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcb3n4    vdd    lb3n4  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnsb3n5    n5     c3     lb3n5  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpsb3n5    n5     c3b    lb3n5  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncb3n5    vss    lb3n5  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcb3n5    vdd    lb3n5  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnsb3n8    n8     c3     lb3n8  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpsb3n8    n8     c3b    lb3n8  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncb3n8    vss    lb3n8  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcb3n8    vdd    lb3n8  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnsb3n9    n9     c3     lb3n9  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpsb3n9    n9     c3b    lb3n9  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncb3n9    vss    lb3n9  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcb3n9    vdd    lb3n9  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnsb3n12   n12    c3     lb3n12 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpsb3n12   n12    c3b    lb3n12 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncb3n12   vss    lb3n12 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcb3n12   vdd    lb3n12 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnsb3n13   n13    c3     lb3n13 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpsb3n13   n13    c3b    lb3n13 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncb3n13   vss    lb3n13 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcb3n13   vdd    lb3n13 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnsb3n16   n16    c3     lb3n16 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpsb3n16   n16    c3b    lb3n16 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncb3n16   vss    lb3n16 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcb3n16   vdd    lb3n16 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit

* bit 2
xmnsb2n2    n2     c2     lb2n2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpsb2n2    n2     c2b    lb2n2  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncb2n2    vss    lb2n2  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcb2n2    vdd    lb2n2  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnsb2n7    n7     c2     lb2n7  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpsb2n7    n7     c2b    lb2n7  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncb2n7    vss    lb2n7  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcb2n7    vdd    lb2n7  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnsb2n10   n10    c2     lb2n10 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpsb2n10   n10    c2b    lb2n10 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncb2n10   vss    lb2n10 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcb2n10   vdd    lb2n10 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnsb2n15   n15    c2     lb2n15 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpsb2n15   n15    c2b    lb2n15 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncb2n15   vss    lb2n15 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcb2n15   vdd    lb2n15 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit

* bit 1
xmnsb1n6    n6     c1     lb1n6  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpsb1n6    n6     c1b    lb1n6  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncb1n6    vss    lb1n6  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcb1n6    vdd    lb1n6  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmnsb1n11   n11    c1     lb1n11 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpsb1n11   n11    c1b    lb1n11 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncb1n11   vss    lb1n11 vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcb1n11   vdd    lb1n11 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit

* bit 0
xmnsb0n3    n3     c0     lb0n3  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmpsb0n3    n3     c0b    lb0n3  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ unit
xmncb0n3    vss    lb0n3  vss    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit
xmpcb0n3    vdd    lb0n3  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.45 l=0.50 ad=0.13 as=0.13 pd=1.48 ps=1.48   $ unit

.ends rx_delay

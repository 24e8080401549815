* ==============================================================================
* rx_delay.spice   64-code switched-load strobe delay line
* ==============================================================================
* Written by circuits/rx_delay.py; change the generator, not this file.

.subckt rx_delay in out c0 c1 c2 c3 c4 c5 vdd vss

* ------------------------------------------------------------------------------
* Code decode
* ------------------------------------------------------------------------------

* code inputs
xmnc0i      c0i    c0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ static, min size
xmpc0i      c0i    c0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ static, min size
xmnc1i      c1i    c1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpc1i      c1i    c1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnc2i      c2i    c2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpc2i      c2i    c2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnc3i      c3i    c3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpc3i      c3i    c3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* thermometer of c5 c4
xmnor4      s0     c4     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ static, min size
xmnor5      s0     c5     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpor4      nor    c4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ 2x, series pair
xmpor5      s0     c5     nor    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmns1       s1     c5     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmps1       s1     c5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnand4     nand   c4     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ 2x, series pair
xmnand5     s2     c5     nand   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpand4     s2     c4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpand5     s2     c5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate line drivers
* Every switch gate line, true and complement, has its own strong driver.
* Behind the min-size decode the segment units loaded the line about 5%
* more than the binary units, and the carry steps came out 1.7 times the
* mean at ss.
xmne0       e0     c0i    vss    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ holds the gate while the line swings under it
xmpe0       e0     c0i    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ 2x
xmne0b      e0b    e0     vss    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpe0b      e0b    e0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmne1       e1     c1i    vss    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpe1       e1     c1i    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmne1b      e1b    e1     vss    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpe1b      e1b    e1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmne2       e2     c2i    vss    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpe2       e2     c2i    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmne2b      e2b    e2     vss    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpe2b      e2b    e2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmne3       e3     c3i    vss    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpe3       e3     c3i    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmne3b      e3b    e3     vss    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpe3b      e3b    e3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnt0       t0     s0     vss    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpt0       t0     s0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnt0b      t0b    t0     vss    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpt0b      t0b    t0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnt1       t1     s1     vss    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpt1       t1     s1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnt1b      t1b    t1     vss    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpt1b      t1b    t1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnt2       t2     s2     vss    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpt2       t2     s2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnt2b      t2b    t2     vss    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpt2b      t2b    t2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Inverter chain
* ------------------------------------------------------------------------------

* Loads sit on every other stage, so an unloaded stage separates any two
* loaded nodes. With loads on adjacent stages the slow input edge of a
* loaded stage made its load weigh more, and the step grew by about 20% from
* the lowest codes to the highest.
* The loaded nodes are the odd stages of the first half (n1 to n15) and the
* even stages of the second (n18 to n32), so every group but bit 0 loads
* rising and falling edges alike. With one polarity alone the falling step
* ran 8% above the rising one at ss, and the duty-cycle distortion of the
* output grew by 70 ps from code 0 to code 63.

* input stage
xmn0        n0     in     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ same as xmn1
xmp0        n0     in     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44        $ same as xmp1

* loaded and unloaded stages in turn
xmn1        n1     n0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ sets the unit step with the load
xmp1        n1     n0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44        $ 2.3x for equal edges
xmn2        n2     n1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unloaded, same as xmn1
xmp2        n2     n1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn3        n3     n2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp3        n3     n2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn4        n4     n3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp4        n4     n3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn5        n5     n4     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp5        n5     n4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn6        n6     n5     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp6        n6     n5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn7        n7     n6     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp7        n7     n6     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn8        n8     n7     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp8        n8     n7     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn9        n9     n8     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp9        n9     n8     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn10       n10    n9     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp10       n10    n9     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn11       n11    n10    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp11       n11    n10    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn12       n12    n11    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp12       n12    n11    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn13       n13    n12    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp13       n13    n12    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn14       n14    n13    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp14       n14    n13    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn15       n15    n14    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp15       n15    n14    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn16       n16    n15    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp16       n16    n15    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn17       n17    n16    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ second unloaded stage, turns the loaded polarity
xmp17       n17    n16    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn18       n18    n17    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp18       n18    n17    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn19       n19    n18    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp19       n19    n18    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn20       n20    n19    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp20       n20    n19    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn21       n21    n20    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp21       n21    n20    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn22       n22    n21    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp22       n22    n21    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn23       n23    n22    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp23       n23    n22    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn24       n24    n23    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp24       n24    n23    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn25       n25    n24    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp25       n25    n24    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn26       n26    n25    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp26       n26    n25    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn27       n27    n26    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp27       n27    n26    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn28       n28    n27    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp28       n28    n27    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn29       n29    n28    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp29       n29    n28    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn30       n30    n29    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp30       n30    n29    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn31       n31    n30    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp31       n31    n30    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn32       n32    n31    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp32       n32    n31    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
xmn33       n33    n32    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp33       n33    n32    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44

* end stage and output buffer
xmn34       n34    n33    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp34       n34    n33    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.10 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmn35       out    n34    vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94      $ drives the divider input
xmp35       out    n34    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.20 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98        $ 2.5x for equal edges

* ------------------------------------------------------------------------------
* Switched loads
* ------------------------------------------------------------------------------

* Each unit is a transmission gate to an NMOS and a PMOS gate load, so the
* stored node follows the line at both rails and keeps no history of idle time.
* Every group is spread over the sixteen loaded nodes, so a segment and the
* fifteen binary units it replaces load the line in the same pattern.

* segment 0
xmnss0n1    n1     t0     ls0n1  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ 2x min width, less of the load hidden behind the switch
xmpss0n1    n1     t0b    ls0n1  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ 2x min width, less of the load hidden behind the switch
xmncs0n1    vss    ls0n1  vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ inverts above VTN, sets the step with the switches
xmpcs0n1    vdd    ls0n1  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ inverts below VDD-VTP, flattens the sum
xmnss0n3    n3     t0     ls0n3  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss0n3    n3     t0b    ls0n3  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs0n3    vss    ls0n3  vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs0n3    vdd    ls0n3  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss0n5    n5     t0     ls0n5  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss0n5    n5     t0b    ls0n5  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs0n5    vss    ls0n5  vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs0n5    vdd    ls0n5  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss0n7    n7     t0     ls0n7  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss0n7    n7     t0b    ls0n7  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs0n7    vss    ls0n7  vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs0n7    vdd    ls0n7  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss0n9    n9     t0     ls0n9  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss0n9    n9     t0b    ls0n9  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs0n9    vss    ls0n9  vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs0n9    vdd    ls0n9  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss0n11   n11    t0     ls0n11 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss0n11   n11    t0b    ls0n11 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs0n11   vss    ls0n11 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs0n11   vdd    ls0n11 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss0n13   n13    t0     ls0n13 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss0n13   n13    t0b    ls0n13 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs0n13   vss    ls0n13 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs0n13   vdd    ls0n13 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss0n15   n15    t0     ls0n15 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss0n15   n15    t0b    ls0n15 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs0n15   vss    ls0n15 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs0n15   vdd    ls0n15 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss0n18   n18    t0     ls0n18 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss0n18   n18    t0b    ls0n18 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs0n18   vss    ls0n18 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs0n18   vdd    ls0n18 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss0n20   n20    t0     ls0n20 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss0n20   n20    t0b    ls0n20 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs0n20   vss    ls0n20 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs0n20   vdd    ls0n20 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss0n22   n22    t0     ls0n22 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss0n22   n22    t0b    ls0n22 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs0n22   vss    ls0n22 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs0n22   vdd    ls0n22 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss0n24   n24    t0     ls0n24 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss0n24   n24    t0b    ls0n24 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs0n24   vss    ls0n24 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs0n24   vdd    ls0n24 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss0n26   n26    t0     ls0n26 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss0n26   n26    t0b    ls0n26 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs0n26   vss    ls0n26 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs0n26   vdd    ls0n26 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss0n28   n28    t0     ls0n28 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss0n28   n28    t0b    ls0n28 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs0n28   vss    ls0n28 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs0n28   vdd    ls0n28 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss0n30   n30    t0     ls0n30 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss0n30   n30    t0b    ls0n30 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs0n30   vss    ls0n30 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs0n30   vdd    ls0n30 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss0n32   n32    t0     ls0n32 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss0n32   n32    t0b    ls0n32 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs0n32   vss    ls0n32 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs0n32   vdd    ls0n32 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit

* segment 1
xmnss1n1    n1     t1     ls1n1  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss1n1    n1     t1b    ls1n1  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs1n1    vss    ls1n1  vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs1n1    vdd    ls1n1  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss1n3    n3     t1     ls1n3  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss1n3    n3     t1b    ls1n3  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs1n3    vss    ls1n3  vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs1n3    vdd    ls1n3  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss1n5    n5     t1     ls1n5  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss1n5    n5     t1b    ls1n5  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs1n5    vss    ls1n5  vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs1n5    vdd    ls1n5  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss1n7    n7     t1     ls1n7  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss1n7    n7     t1b    ls1n7  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs1n7    vss    ls1n7  vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs1n7    vdd    ls1n7  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss1n9    n9     t1     ls1n9  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss1n9    n9     t1b    ls1n9  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs1n9    vss    ls1n9  vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs1n9    vdd    ls1n9  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss1n11   n11    t1     ls1n11 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss1n11   n11    t1b    ls1n11 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs1n11   vss    ls1n11 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs1n11   vdd    ls1n11 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss1n13   n13    t1     ls1n13 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss1n13   n13    t1b    ls1n13 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs1n13   vss    ls1n13 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs1n13   vdd    ls1n13 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss1n15   n15    t1     ls1n15 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss1n15   n15    t1b    ls1n15 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs1n15   vss    ls1n15 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs1n15   vdd    ls1n15 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss1n18   n18    t1     ls1n18 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss1n18   n18    t1b    ls1n18 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs1n18   vss    ls1n18 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs1n18   vdd    ls1n18 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss1n20   n20    t1     ls1n20 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss1n20   n20    t1b    ls1n20 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs1n20   vss    ls1n20 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs1n20   vdd    ls1n20 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss1n22   n22    t1     ls1n22 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss1n22   n22    t1b    ls1n22 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs1n22   vss    ls1n22 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs1n22   vdd    ls1n22 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss1n24   n24    t1     ls1n24 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss1n24   n24    t1b    ls1n24 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs1n24   vss    ls1n24 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs1n24   vdd    ls1n24 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss1n26   n26    t1     ls1n26 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss1n26   n26    t1b    ls1n26 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs1n26   vss    ls1n26 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs1n26   vdd    ls1n26 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss1n28   n28    t1     ls1n28 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss1n28   n28    t1b    ls1n28 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs1n28   vss    ls1n28 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs1n28   vdd    ls1n28 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss1n30   n30    t1     ls1n30 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss1n30   n30    t1b    ls1n30 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs1n30   vss    ls1n30 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs1n30   vdd    ls1n30 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss1n32   n32    t1     ls1n32 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss1n32   n32    t1b    ls1n32 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs1n32   vss    ls1n32 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs1n32   vdd    ls1n32 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit

* segment 2
xmnss2n1    n1     t2     ls2n1  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss2n1    n1     t2b    ls2n1  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs2n1    vss    ls2n1  vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs2n1    vdd    ls2n1  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss2n3    n3     t2     ls2n3  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss2n3    n3     t2b    ls2n3  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs2n3    vss    ls2n3  vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs2n3    vdd    ls2n3  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss2n5    n5     t2     ls2n5  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss2n5    n5     t2b    ls2n5  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs2n5    vss    ls2n5  vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs2n5    vdd    ls2n5  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss2n7    n7     t2     ls2n7  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss2n7    n7     t2b    ls2n7  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs2n7    vss    ls2n7  vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs2n7    vdd    ls2n7  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss2n9    n9     t2     ls2n9  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss2n9    n9     t2b    ls2n9  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs2n9    vss    ls2n9  vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs2n9    vdd    ls2n9  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss2n11   n11    t2     ls2n11 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss2n11   n11    t2b    ls2n11 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs2n11   vss    ls2n11 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs2n11   vdd    ls2n11 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss2n13   n13    t2     ls2n13 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss2n13   n13    t2b    ls2n13 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs2n13   vss    ls2n13 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs2n13   vdd    ls2n13 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss2n15   n15    t2     ls2n15 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss2n15   n15    t2b    ls2n15 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs2n15   vss    ls2n15 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs2n15   vdd    ls2n15 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss2n18   n18    t2     ls2n18 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss2n18   n18    t2b    ls2n18 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs2n18   vss    ls2n18 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs2n18   vdd    ls2n18 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss2n20   n20    t2     ls2n20 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss2n20   n20    t2b    ls2n20 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs2n20   vss    ls2n20 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs2n20   vdd    ls2n20 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss2n22   n22    t2     ls2n22 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss2n22   n22    t2b    ls2n22 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs2n22   vss    ls2n22 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs2n22   vdd    ls2n22 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss2n24   n24    t2     ls2n24 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss2n24   n24    t2b    ls2n24 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs2n24   vss    ls2n24 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs2n24   vdd    ls2n24 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss2n26   n26    t2     ls2n26 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss2n26   n26    t2b    ls2n26 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs2n26   vss    ls2n26 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs2n26   vdd    ls2n26 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss2n28   n28    t2     ls2n28 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss2n28   n28    t2b    ls2n28 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs2n28   vss    ls2n28 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs2n28   vdd    ls2n28 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss2n30   n30    t2     ls2n30 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss2n30   n30    t2b    ls2n30 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs2n30   vss    ls2n30 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs2n30   vdd    ls2n30 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnss2n32   n32    t2     ls2n32 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpss2n32   n32    t2b    ls2n32 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncs2n32   vss    ls2n32 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcs2n32   vdd    ls2n32 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit

* bit 3
xmnsb3n1    n1     e3     lb3n1  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpsb3n1    n1     e3b    lb3n1  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncb3n1    vss    lb3n1  vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcb3n1    vdd    lb3n1  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnsb3n7    n7     e3     lb3n7  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpsb3n7    n7     e3b    lb3n7  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncb3n7    vss    lb3n7  vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcb3n7    vdd    lb3n7  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnsb3n9    n9     e3     lb3n9  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpsb3n9    n9     e3b    lb3n9  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncb3n9    vss    lb3n9  vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcb3n9    vdd    lb3n9  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnsb3n15   n15    e3     lb3n15 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpsb3n15   n15    e3b    lb3n15 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncb3n15   vss    lb3n15 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcb3n15   vdd    lb3n15 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnsb3n18   n18    e3     lb3n18 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpsb3n18   n18    e3b    lb3n18 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncb3n18   vss    lb3n18 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcb3n18   vdd    lb3n18 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnsb3n24   n24    e3     lb3n24 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpsb3n24   n24    e3b    lb3n24 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncb3n24   vss    lb3n24 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcb3n24   vdd    lb3n24 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnsb3n26   n26    e3     lb3n26 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpsb3n26   n26    e3b    lb3n26 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncb3n26   vss    lb3n26 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcb3n26   vdd    lb3n26 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnsb3n32   n32    e3     lb3n32 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpsb3n32   n32    e3b    lb3n32 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncb3n32   vss    lb3n32 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcb3n32   vdd    lb3n32 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit

* bit 2
xmnsb2n3    n3     e2     lb2n3  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpsb2n3    n3     e2b    lb2n3  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncb2n3    vss    lb2n3  vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcb2n3    vdd    lb2n3  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnsb2n13   n13    e2     lb2n13 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpsb2n13   n13    e2b    lb2n13 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncb2n13   vss    lb2n13 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcb2n13   vdd    lb2n13 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnsb2n20   n20    e2     lb2n20 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpsb2n20   n20    e2b    lb2n20 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncb2n20   vss    lb2n20 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcb2n20   vdd    lb2n20 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnsb2n30   n30    e2     lb2n30 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpsb2n30   n30    e2b    lb2n30 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncb2n30   vss    lb2n30 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcb2n30   vdd    lb2n30 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit

* bit 1
xmnsb1n11   n11    e1     lb1n11 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpsb1n11   n11    e1b    lb1n11 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncb1n11   vss    lb1n11 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcb1n11   vdd    lb1n11 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmnsb1n22   n22    e1     lb1n22 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpsb1n22   n22    e1b    lb1n22 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncb1n22   vss    lb1n22 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcb1n22   vdd    lb1n22 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit

* bit 0
xmnsb0n5    n5     e0     lb0n5  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmpsb0n5    n5     e0b    lb0n5  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ unit
xmncb0n5    vss    lb0n5  vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit
xmpcb0n5    vdd    lb0n5  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62      $ unit

.ends rx_delay

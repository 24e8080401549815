* ==============================================================================
* rx_strobe.spice   DQS receiver with output gate
* ==============================================================================

.subckt rx_strobe pad vref_mid gate out vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

xrbias  vdd    nbias    vss  sky130_fd_pr__res_high_po_0p35 l=20   $ about 13 uA reference at tt
xmbias  nbias  nbias    vss   vss  sky130_fd_pr__nfet_01v8     w=1.00 l=0.50 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long for matching to the tail

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

xmtail  tail   nbias    vss   vss  sky130_fd_pr__nfet_01v8     w=4.00 l=0.50 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 4x the reference
xmin1   mir    pad      tail  vss  sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ low threshold keeps the tail saturated at ss_cold
xmin2   amp    vref_mid tail  vss  sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matched to xmin1
xmld1   mir    mir      vdd   vdd  sky130_fd_pr__pfet_01v8     w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ diode side of the mirror
xmld2   amp    mir      vdd   vdd  sky130_fd_pr__pfet_01v8     w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matched to xmld1

* ------------------------------------------------------------------------------
* Restore and gate
* ------------------------------------------------------------------------------

* The gate masks the output only, so the pair stays biased and needs no start-up
* time. The gate must rise while DQS is low, because opening it while DQS is
* high passes a short first pulse to the divider.
xmn1    ampb   amp      vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak, puts the threshold near the mirror level
xmp1    ampb   amp      vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.58 l=0.15 ad=0.46 as=0.46 pd=3.74 ps=3.74   $ sets the threshold for least DCD over corners
xmng    gateb  gate     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmpg    gateb  gate     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static, min size
xmno1   out    ampb     vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ drives the delay line input
xmno2   out    gateb    vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ holds out low while gated
xmpo1   norp   gateb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30   $ series pair, 2x for equal edges
xmpo2   out    ampb     norp  vdd  sky130_fd_pr__pfet_01v8     w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30   $ series pair, 2x for equal edges

.ends rx_strobe

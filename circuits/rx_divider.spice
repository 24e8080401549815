* ==============================================================================
* rx_divider.spice   Receive clock buffers and quadrature dividers
* ==============================================================================

* ------------------------------------------------------------------------------
* Latch with reset, transparent while en is high
* ------------------------------------------------------------------------------

.subckt rx_divider_latch d q x en en_b rst vdd vss

* input stage
xp1    a1       d        vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    $ stacked pair, 3x the nfet
xp2    x        en_b     a1       vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    $ same as xp1
xn2    x        en       b1       vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86   ps=1.86   $ stacked, 1.5x minimum
xn1    b1       d        vss      vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86   ps=1.86   $ same as xn2

* output nor with reset
xp3    c1       rst      vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    $ stacked pull-up
xp4    q        x        c1       vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    $ same as xp3
xn3    q        x        vss      vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86   ps=1.86   $ drives the next latch and a buffer
xn4    q        rst      vss      vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ reset pull-down, minimum

* keeper
xp5    a2       q        vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, clocked so it never fights
xp6    x        en       a2       vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum
xn6    x        en_b     b2       vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum
xn5    b2       q        vss      vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum

.ends rx_divider_latch

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------

.subckt rx_divider ckin reset rx_ck rx_ck_b ck500i ck500q ck250i ck250q vdd vss

* input stage
xmn1   n1       ckin     vss      vss  sky130_fd_pr__nfet_01v8     w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ input load about 6 fF on the delay line
xmp1   n1       ckin     vdd      vdd  sky130_fd_pr__pfet_01v8     w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 2x for equal edges

* rx_ck through a pass gate, rx_ck_b through an inverter
* The always-on pass gate stands in for the inverter of the other path, so both
* outputs leave n1 through two stages of about the same delay.
xmn2   n2       vdd      n1       vss  sky130_fd_pr__nfet_01v8     w=0.8   l=0.15  ad=0.232  as=0.232  pd=2.18   ps=2.18   $ pass gate, sized to match xmn3
xmp2   n2       vss      n1       vdd  sky130_fd_pr__pfet_01v8     w=1.6   l=0.15  ad=0.464  as=0.464  pd=3.78   ps=3.78   $ 2x for equal edges
xmn3   n3       n1       vss      vss  sky130_fd_pr__nfet_01v8     w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ same as the input stage
xmp3   n3       n1       vdd      vdd  sky130_fd_pr__pfet_01v8     w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 2x for equal edges
xmn4   rx_ck    n2       vss      vss  sky130_fd_pr__nfet_01v8     w=3.0   l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ drives a slicer and wiring
xmp4   rx_ck    n2       vdd      vdd  sky130_fd_pr__pfet_01v8     w=6.0   l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 2x for equal edges
xmn5   rx_ck_b  n3       vss      vss  sky130_fd_pr__nfet_01v8     w=3.0   l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ same as xmn4
xmp5   rx_ck_b  n3       vdd      vdd  sky130_fd_pr__pfet_01v8     w=6.0   l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 2x for equal edges

* divider clocks
xmn6   ckd_b    ckin     vss      vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ own branch keeps rx_ck skew low
xmp6   ckd_b    ckin     vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ 2x for equal edges
xmn7   ckd      ckd_b    vss      vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ drives two latches
xmp7   ckd      ckd_b    vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ 2x for equal edges

* reset buffer
xmn8   rst_b    reset    vss      vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ static input
xmp8   rst_b    reset    vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ 2x for equal edges
xmn9   rst      rst_b    vss      vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ drives four latches
xmp9   rst      rst_b    vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ 2x for equal edges

* divide by two
xm500  x500s q500i x500i ckd   ckd_b rst vdd vss rx_divider_latch
xs500  q500i q500q x500s ckd_b ckd   rst vdd vss rx_divider_latch

* clock of the divide by four
xmn10  c500_b   q500i    vss      vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ drives one inverter and a buffer
xmp10  c500_b   q500i    vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ 2x for equal edges
xmn11  c500     c500_b   vss      vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ drives two latches
xmp11  c500     c500_b   vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ 2x for equal edges

* divide by four
xm250  x250s q250i x250i c500  c500_b rst vdd vss rx_divider_latch
xs250  q250i q250q x250s c500_b c500  rst vdd vss rx_divider_latch

* output buffers
xmn12  ck500i   c500_b   vss      vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ drives two demuxes and wiring
xmp12  ck500i   c500_b   vdd      vdd  sky130_fd_pr__pfet_01v8     w=3.0   l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ 2x for equal edges
xmn13  b500q    q500q    vss      vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ same load as c500_b
xmp13  b500q    q500q    vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ 2x for equal edges
xmn14  ck500q   b500q    vss      vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ same as the ck500i driver
xmp14  ck500q   b500q    vdd      vdd  sky130_fd_pr__pfet_01v8     w=3.0   l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ 2x for equal edges
xmn15  b250i    q250i    vss      vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ same load as c500_b
xmp15  b250i    q250i    vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ 2x for equal edges
xmn16  ck250i   b250i    vss      vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ same as the ck500i driver
xmp16  ck250i   b250i    vdd      vdd  sky130_fd_pr__pfet_01v8     w=3.0   l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ 2x for equal edges
xmn17  b250q    q250q    vss      vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ same load as c500_b
xmp17  b250q    q250q    vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ 2x for equal edges
xmn18  ck250q   b250q    vss      vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ same as the ck500i driver
xmp18  ck250q   b250q    vdd      vdd  sky130_fd_pr__pfet_01v8     w=3.0   l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ 2x for equal edges

* wire estimates
cw_ck    rx_ck   vss 10f   $ wire estimate, 50 um of met2 to the even slicer and demux
cw_ckb   rx_ck_b vss 10f   $ wire estimate, 50 um of met2 to the odd slicer and demux
cw_500i  ck500i  vss 8f    $ wire estimate, 40 um of met2 to both demuxes
cw_500q  ck500q  vss 8f    $ wire estimate, 40 um of met2 to both demuxes
cw_250i  ck250i  vss 8f    $ wire estimate, 40 um of met2 to both demuxes and the logic
cw_250q  ck250q  vss 8f    $ wire estimate, 40 um of met2 to both demuxes

.ends rx_divider

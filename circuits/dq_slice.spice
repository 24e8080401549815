* ==============================================================================
* dq_slice.spice   One DQ bit slice, by halves
* ==============================================================================

* ------------------------------------------------------------------------------
* Write half
* ------------------------------------------------------------------------------

.subckt dq_write dq dqs vdd vdds vss ck1g ck1g_b ck500 ck250
+ tx_data0 tx_data1 tx_data2 tx_data3 tx_data4 tx_data5 tx_data6 tx_data7
+ dqs_data0 dqs_data1 dqs_data2 dqs_data3 dqs_data4 dqs_data5 dqs_data6 dqs_data7 tx_en tap0 tap2 tap3

xtx_dq ck1g ck1g_b ck500 ck250 tx_data0 tx_data1 tx_data2 tx_data3 tx_data4 tx_data5 tx_data6 tx_data7
+ tap0 tap2 tap3 tx_en dq vdd vss dq_tx

* The logic sends 1010 on the strobe streams while DQS toggles and holds them
* low around a burst.
xtx_dqs ck1g ck1g_b ck500 ck250 dqs_data0 dqs_data1 dqs_data2 dqs_data3 dqs_data4 dqs_data5 dqs_data6 dqs_data7
+ tap0 tap2 tap3 tx_en dqs vdds vss dq_tx

.ends dq_write

* The write half as its pads see it in read mode: predrivers hold every driver
* gate off, whatever the inner blocks do.
.subckt dq_write_idle dq dqs vdd vdds vss

xpredrv_dq  vss vss vss vss vss vss vss vss vss pg0 ng0 pg1 ng1 pg2 ng2 pg3 ng3 vdd vss tx_predrv
xdriver_dq  dq pg0 ng0 pg1 ng1 pg2 ng2 pg3 ng3 vdd vss tx_driver
xpredrv_dqs vss vss vss vss vss vss vss vss vss sg0 sn0 sg1 sn1 sg2 sn2 sg3 sn3 vdds vss tx_predrv
xdriver_dqs dqs sg0 sn0 sg1 sn1 sg2 sn2 sg3 sn3 vdds vss tx_driver

.ends dq_write_idle

* ------------------------------------------------------------------------------
* Read half
* ------------------------------------------------------------------------------

.subckt dq_read dq dqs zq vdd vtt vdds vtts vss odt_en term0 term1 term2 term3 term4 term5
+ vref0 vref1 vref2 vref3 vref4 delay0 delay1 delay2 delay3 delay4 delay5
+ dqs_gate div_reset cal_clk cal_swap cal_out
+ rx_data0 rx_data1 rx_data2 rx_data3 rx_data4 rx_data5 rx_data6 rx_data7 rx_ck250

* termination and calibration
xterm_dq  dq  vtt  odt_en term0 term1 term2 term3 term4 term5 vdd  vss rx_term
xterm_dqs dqs vtts odt_en term0 term1 term2 term3 term4 term5 vdds vss rx_term
xtermcal zq vtt term0 term1 term2 term3 term4 term5 cal_clk cal_swap cal_out vdd vss rx_termcal

* data
xvref vref vref_mid vref0 vref1 vref2 vref3 vref4 vdd vss rx_vref

xslicer_even dq vref rx_ck   q_even q_even_b vdd vss rx_slicer
xslicer_odd  dq vref rx_ck_b q_odd  q_odd_b  vdd vss rx_slicer

* The even slicer's output settles about 135 ps after rx_ck rises, so its
* first demux stage closes on the quadrature phase, midway between changes,
* and the odd one on the in-phase edge. Each word then holds the odd bit
* ahead of its even partner, so the odd demux drives streams 0, 2, 4 and 6.
xdemux_even q_even ck500q ck500i rx_ck250 ck250q rx_data1 rx_data3 rx_data5 rx_data7 vdd vss rx_demux
xdemux_odd  q_odd  ck500i ck500q rx_ck250 ck250q rx_data0 rx_data2 rx_data4 rx_data6 vdd vss rx_demux

* strobe
xstrobe  dqs vref_mid dqs_gate strobe vdds vss rx_strobe
xdelay   strobe strobe_delayed delay0 delay1 delay2 delay3 delay4 delay5 vdds vss rx_delay
xdivider strobe_delayed div_reset rx_ck rx_ck_b ck500i ck500q rx_ck250 ck250q vdds vss rx_divider

.ends dq_read

* The read half as its pads see it in write mode: termination off, slicer
* clocks parked low, strobe receiver gated.
.subckt dq_read_idle dq dqs vdd vtt vdds vtts vss

xterm_dq  dq  vtt  vss vss vss vss vss vss vss vdd  vss rx_term
xterm_dqs dqs vtts vss vss vss vss vss vss vss vdds vss rx_term
xslicer_even dq vtt vss q_even q_even_b vdd vss rx_slicer
xslicer_odd  dq vtt vss q_odd  q_odd_b  vdd vss rx_slicer
xstrobe dqs vtts vss strobe vdds vss rx_strobe

.ends dq_read_idle

* ------------------------------------------------------------------------------
* Slice
* ------------------------------------------------------------------------------

.subckt dq_slice dq dqs zq vdd vtt vdds vtts vss ck1g ck1g_b ck500 ck250
+ tx_data0 tx_data1 tx_data2 tx_data3 tx_data4 tx_data5 tx_data6 tx_data7
+ dqs_data0 dqs_data1 dqs_data2 dqs_data3 dqs_data4 dqs_data5 dqs_data6 dqs_data7
+ tx_en tap0 tap2 tap3 odt_en term0 term1 term2 term3 term4 term5
+ vref0 vref1 vref2 vref3 vref4 delay0 delay1 delay2 delay3 delay4 delay5
+ dqs_gate div_reset cal_clk cal_swap cal_out
+ rx_data0 rx_data1 rx_data2 rx_data3 rx_data4 rx_data5 rx_data6 rx_data7 rx_ck250

xwrite dq dqs vdd vdds vss ck1g ck1g_b ck500 ck250
+ tx_data0 tx_data1 tx_data2 tx_data3 tx_data4 tx_data5 tx_data6 tx_data7
+ dqs_data0 dqs_data1 dqs_data2 dqs_data3 dqs_data4 dqs_data5 dqs_data6 dqs_data7 tx_en tap0 tap2 tap3 dq_write

xread dq dqs zq vdd vtt vdds vtts vss odt_en term0 term1 term2 term3 term4 term5
+ vref0 vref1 vref2 vref3 vref4 delay0 delay1 delay2 delay3 delay4 delay5
+ dqs_gate div_reset cal_clk cal_swap cal_out
+ rx_data0 rx_data1 rx_data2 rx_data3 rx_data4 rx_data5 rx_data6 rx_data7 rx_ck250 dq_read

xpad_dq  dq  vdd  vss dq_pad
xpad_dqs dqs vdds vss dq_pad

.ends dq_slice

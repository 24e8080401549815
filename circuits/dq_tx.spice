* ==============================================================================
* dq_tx.spice   Transmit path, clock buffers to driver
* ==============================================================================

.subckt dq_tx ck1g_in ck1g_b_in ck500_in ck250_in d0 d1 d2 d3 d4 d5 d6 d7
+ tap0 tap2 tap3 tx_en pad vdd vss

* clocks
xclk ck1g_in ck1g_b_in ck500_in ck250_in ck1g ck1g_b ck500 ck250 vdd vss clk_buf

* half-rate registers
xshift d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1g_b ck500 ck250
+ e_next e_cur e_prev o_next o_cur o_prev vdd vss tx_shift

* A-FFE decode
xdecode e_next e_cur e_prev o_next o_cur o_prev tap0 tap2 tap3
+ eu0 ed0 eu1 ed1 eu2 ed2 eu3 ed3 ou0 od0 ou1 od1 ou2 od2 ou3 od3 vdd vss tx_decode

* retiming and 2:1 mux
xretime eu0 ed0 eu1 ed1 eu2 ed2 eu3 ed3 ou0 od0 ou1 od1 ou2 od2 ou3 od3 ck1g ck1g_b
+ reu0 red0 reu1 red1 reu2 red2 reu3 red3 rou0 rod0 rou1 rod1 rou2 rod2 rou3 rod3 vdd vss tx_retime
xmux reu0 red0 reu1 red1 reu2 red2 reu3 red3 rou0 rod0 rou1 rod1 rou2 rod2 rou3 rod3 ck1g ck1g_b
+ up0 dn0 up1 dn1 up2 dn2 up3 dn3 vdd vss tx_mux

* predrivers and summing driver
xpredrv up0 dn0 up1 dn1 up2 dn2 up3 dn3 tx_en pg0 ng0 pg1 ng1 pg2 ng2 pg3 ng3 vdd vss tx_predrv
xdriver pad pg0 ng0 pg1 ng1 pg2 ng2 pg3 ng3 vdd vss tx_driver

.ends dq_tx

* Transmit slice

.subckt tx_slice vdd vss clk_p clk_n data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 clk_word
+ dac4 dac3 dac2 dac1 dac0 trim1 trim0 tap1 tap0 en cmp_clk cmp_out cm_ok bias_ok iref vref_cm txp txn

* clocks
xclock vdd vss clk_p clk_n ck ckb clock_buffer

* serialiser and mux
xser vdd vss ck ckb data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 d_even d_odd clk_word serialiser
xmux vdd vss en ck ckb d_even d_odd mux_p mux_n mux_2to1

* pre-driver and output stage
xpre vdd vss en mux_p mux_n gate_np gate_nn gate_pp gate_pn predriver
xout vdd vss en gate_np gate_nn gate_pp gate_pn vbn pctrl trim1 trim0 txp txn tap1 tap0 pbias output_stage
xcm vdd vss en txp txn vref_cm cmp_clk pctrl cm_ok cmfb

* post-cursor tap, the previous bit inverted on its own pair
xtapr vdd vss en ck ckb d_even d_odd tap_p tap_n ten tap_retimer
xtapd vdd vss ten tap_p tap_n tgate_np tgate_nn tgate_pp tgate_pn tap_predriver
xtaps vdd vss en tap1 tap0 tgate_np tgate_nn tgate_pp tgate_pn vbn pbias txp txn tap_stage

* tail current and its check
xdac vdd vss en dac4 dac3 dac2 dac1 dac0 iref vbn rep_sense ref_sense bias_ok tail_dac
xcmp vdd vss cmp_clk ref_sense rep_sense cmp_out comparator

* pads
xpadp vdd vss txp pad_esd
xpadn vdd vss txn pad_esd

* wire estimates
* ck and ckb run about 250 um from the buffer to the registers and the mux,
* the outputs about 150 um from the stage to the pads
cwck ck vss 25f
cwckb ckb vss 25f
cwtxp txp vss 15f
cwtxn txn vss 15f
cweven d_even vss 5f
cwodd d_odd vss 5f
cwmuxp mux_p vss 3f
cwmuxn mux_n vss 3f
* the tap sits beside the mux and the stage, about 50 um from each
cwtapp tap_p vss 3f
cwtapn tap_n vss 3f
cwpbias pbias vss 5f

.ends tx_slice

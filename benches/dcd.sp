* Even and odd UI mismatch on transistors, one mismatch sample

.include $ROOT/circuits/serialiser.sp
.include $ROOT/circuits/tx_slice.sp
.include $ROOT/benches/channel.sp
.include $ROOT/benches/tap.sp

* supplies, the slice's own and the bench's logic
vslice vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* clock phases through 50 ohm with 50 ps edges and 100 fF of pin, from 0.1 ns
vclkp clk_src_p 0 pulse(0 {vdd} 75p 50p 50p 350p 800p)
vclkn clk_src_n 0 pulse({vdd} 0 75p 50p 50p 350p 800p)
rclkp clk_src_p clk_p 50
rclkn clk_src_n clk_n 50
cpinp clk_p 0 100f
cpinn clk_n 0 100f

* static words through the kit's buffers, 1010 first
.param even_level={vdd} odd_level={vdd-even_level}
vword0 word0 0 {even_level}
vword1 word1 0 {odd_level}
vword2 word2 0 {even_level}
vword3 word3 0 {odd_level}
vword4 word4 0 {even_level}
vword5 word5 0 {odd_level}
vword6 word6 0 {even_level}
vword7 word7 0 {odd_level}
vword8 word8 0 {even_level}
vword9 word9 0 {odd_level}
xdrive0 word0 0 0 vlogic vlogic data0 sky130_fd_sc_hd__buf_2
xdrive1 word1 0 0 vlogic vlogic data1 sky130_fd_sc_hd__buf_2
xdrive2 word2 0 0 vlogic vlogic data2 sky130_fd_sc_hd__buf_2
xdrive3 word3 0 0 vlogic vlogic data3 sky130_fd_sc_hd__buf_2
xdrive4 word4 0 0 vlogic vlogic data4 sky130_fd_sc_hd__buf_2
xdrive5 word5 0 0 vlogic vlogic data5 sky130_fd_sc_hd__buf_2
xdrive6 word6 0 0 vlogic vlogic data6 sky130_fd_sc_hd__buf_2
xdrive7 word7 0 0 vlogic vlogic data7 sky130_fd_sc_hd__buf_2
xdrive8 word8 0 0 vlogic vlogic data8 sky130_fd_sc_hd__buf_2
xdrive9 word9 0 0 vlogic vlogic data9 sky130_fd_sc_hd__buf_2
cwdata0 data0 0 10f
cwdata1 data1 0 10f
cwdata2 data2 0 10f
cwdata3 data3 0 10f
cwdata4 data4 0 10f
cwdata5 data5 0 10f
cwdata6 data6 0 10f
cwdata7 data7 0 10f
cwdata8 data8 0 10f
cwdata9 data9 0 10f

* static controls and references, DAC at mid code
vdac4 dac4 0 {vdd}
vdac3 dac3 0 0
vdac2 dac2 0 0
vdac1 dac1 0 0
vdac0 dac0 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtap1 tap1 0 {tap1_bit*vdd}
vtap0 tap0 0 {tap0_bit*vdd}
ven en 0 {vdd}
vcmpclk cmp_clk 0 0
iref iref 0 100u
rref iref 0 1meg
cref iref 0 1p
vcm vref_src 0 0.9
rcm vref_src vref_cm 1k
cwword clk_word 0 50f
cflag_cmp cmp_out 0 5f
cflag_cm cm_ok 0 5f
cflag_bias bias_ok 0 5f

* slice and channel
xtx vdd 0 clk_p clk_n data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 clk_word
+ dac4 dac3 dac2 dac1 dac0 trim1 trim0 tap1 tap0 en cmp_clk cmp_out cm_ok bias_ok iref vref_cm txp txn tx_slice
xch txp txn rx_p rx_n channel

* Start the load counter in state 000, as the lane does
.ic v(xtx.xser.xcount.q0)=0 v(xtx.xser.xcount.q1)=0 v(xtx.xser.xcount.q2)=0

* Start both registers and the mux's odd latch holding the word, so that no run of
* equal bits comes first
.ic v(xtx.xser.xe0.ma)={even_level} v(xtx.xser.xe0.mb)={odd_level} v(xtx.xser.xe0.sa)={odd_level}
.ic v(xtx.xser.xe1.ma)={even_level} v(xtx.xser.xe1.mb)={odd_level} v(xtx.xser.xe1.sa)={odd_level}
.ic v(xtx.xser.xe2.ma)={even_level} v(xtx.xser.xe2.mb)={odd_level} v(xtx.xser.xe2.sa)={odd_level}
.ic v(xtx.xser.xe3.ma)={even_level} v(xtx.xser.xe3.mb)={odd_level} v(xtx.xser.xe3.sa)={odd_level}
.ic v(xtx.xser.xe4.ma)={even_level} v(xtx.xser.xe4.mb)={odd_level} v(xtx.xser.xe4.sa)={odd_level}
.ic v(xtx.xser.xo0.ma)={odd_level} v(xtx.xser.xo0.mb)={even_level} v(xtx.xser.xo0.sa)={even_level}
.ic v(xtx.xser.xo1.ma)={odd_level} v(xtx.xser.xo1.mb)={even_level} v(xtx.xser.xo1.sa)={even_level}
.ic v(xtx.xser.xo2.ma)={odd_level} v(xtx.xser.xo2.mb)={even_level} v(xtx.xser.xo2.sa)={even_level}
.ic v(xtx.xser.xo3.ma)={odd_level} v(xtx.xser.xo3.mb)={even_level} v(xtx.xser.xo3.sa)={even_level}
.ic v(xtx.xser.xo4.ma)={odd_level} v(xtx.xser.xo4.mb)={even_level} v(xtx.xser.xo4.sa)={even_level}
.ic v(xtx.xmux.odd_hold)={odd_level}
* The tap's latches hold the previous bit through the NAND gates on their inputs, so inverted
.ic v(xtx.xtapr.even_hold)={odd_level} v(xtx.xtapr.odd_master)={even_level} v(xtx.xtapr.odd_slave)={odd_level}

* Start the line and the pre-driver's gates where a long 1010 pattern leaves them on average
* at tt (NMOS gates 0.89 and 1.44 V, PMOS gates 0.22 and 0.68 V). From a static level at the
* operating point, the line's skin-effect tail and the PMOS gates' level-shift capacitors would
* move the crossings through the measured bits.
.ic v(txp)=0.9 v(txn)=0.9
.ic v(xtx.gate_np)={vdd-0.635} v(xtx.gate_nn)={vdd-0.635} v(xtx.gate_pp)={vdd-1.35} v(xtx.gate_pn)={vdd-1.35}
.ic v(xtx.tgate_np)={vdd-0.635} v(xtx.tgate_nn)={vdd-0.635} v(xtx.tgate_pp)={vdd-1.35} v(xtx.tgate_pn)={vdd-1.35}

* Keep the far end alone, which is all that the post script reads
.save v(rx_p) v(rx_n)

.control
set num_threads=1

* Run the 1010 pattern. The measured bits end at 8.93 ns. A maximum step of 15 ps or more
* moved the mean mismatch of sample 1 by 0.2 to 0.3 ps, so 10 ps stays.
tran 2p 9.4n 0 10p
wrdata dcd_1010.txt v(rx_p) v(rx_n)
destroy all

* swap the words and the registers' start for the one-bit shift
alterparam even_level = 0
reset
tran 2p 9.4n 0 10p
wrdata dcd_0101.txt v(rx_p) v(rx_n)
quit
.endc

.end

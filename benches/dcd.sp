* Even and odd UI mismatch on transistors, one mismatch sample

.include $ROOT/benches/channel.sp
.include $ROOT/benches/tap.sp

* Switch the registers' words at this ck rise, so that bit 22 at the far end starts the one-bit shift
.param switch_cycle=9
.param ck_rise=177p
.param word_edge={ck_rise + switch_cycle*800p + 20p}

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

* register outputs through the kit's buffers, 1010 until the switch and 0101 after it
* The buffers' inputs start 20 ps after ck rises, so d_odd and d_even cross 129 and 154 ps
* after it at tt, inside the 118 to 162 ps at which the shift cells' outputs change.
vword_even word_even 0 pwl(0 {vdd} {word_edge} {vdd} {word_edge + 50p} 0)
vword_odd word_odd 0 pwl(0 0 {word_edge} 0 {word_edge + 50p} {vdd})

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
cflag_cm cm_ok 0 5f
cflag_bias bias_ok 0 5f

* slice without the serialiser and the comparator, wired as in tx_slice
xclock vdd 0 clk_p clk_n ck ckb clock_buffer
xmux vdd 0 en ck ckb d_even d_odd mux_p mux_n mux_2to1
xpre vdd 0 en mux_p mux_n gate_np gate_nn gate_pp gate_pn predriver
xout vdd 0 en gate_np gate_nn gate_pp gate_pn vbn pctrl trim1 trim0 txp txn tap1 tap0 pbias output_stage
xcm vdd 0 en txp txn vref_cm cmp_clk pctrl cm_ok cmfb
xtapr vdd 0 en ck ckb d_even d_odd tap_p tap_n ten tap_retimer
xtapd vdd 0 ten tap_p tap_n tgate_np tgate_nn tgate_pp tgate_pn tap_predriver
xtaps vdd 0 en tap1 tap0 tgate_np tgate_nn tgate_pp tgate_pn vbn pbias txp txn tap_stage
xdac vdd 0 en dac4 dac3 dac2 dac1 dac0 iref vbn rep_sense ref_sense bias_ok tail_dac
xpadp vdd 0 txp pad_esd
xpadn vdd 0 txn pad_esd

* slice wire estimates
cwck ck 0 25f
cwckb ckb 0 25f
cwtxp txp 0 15f
cwtxn txn 0 15f
cweven d_even 0 5f
cwodd d_odd 0 5f
cwmuxp mux_p 0 3f
cwmuxn mux_n 0 3f
cwtapp tap_p 0 3f
cwtapn tap_n 0 3f
cwpbias pbias 0 5f

* Load each phase with the serialiser's clock pins and wire, which the deck leaves out. Its ten
* shift cells, load counter and 12 fF of wire draw 35 fF times the swing on every ck and ckb edge
* at tt (34.4 to 37.4 fF over eight edges of the whole slice).
cserck ck 0 35f
cserckb ckb 0 35f

* channel and the registers' buffers
xch txp txn rx_p rx_n channel
xdrive_even word_even 0 0 vlogic vlogic d_even sky130_fd_sc_hd__buf_2
xdrive_odd word_odd 0 0 vlogic vlogic d_odd sky130_fd_sc_hd__buf_2

* Start the mux's odd latch and the tap's latches holding the first word
* The tap's latches hold the previous bit through the NAND gates on their inputs, so inverted
.ic v(xmux.odd_hold)=0
.ic v(xtapr.even_hold)=0 v(xtapr.odd_master)={vdd} v(xtapr.odd_slave)=0

* Start the line and the pre-driver's gates where a long 1010 pattern leaves them on average
* at tt (NMOS gates 0.89 and 1.44 V, PMOS gates 0.22 and 0.68 V). From a static level at the
* operating point, the line's skin-effect tail and the PMOS gates' level-shift capacitors would
* move the crossings through the measured bits.
.ic v(txp)=0.9 v(txn)=0.9
.ic v(gate_np)={vdd-0.635} v(gate_nn)={vdd-0.635} v(gate_pp)={vdd-1.35} v(gate_pn)={vdd-1.35}
.ic v(tgate_np)={vdd-0.635} v(tgate_nn)={vdd-0.635} v(tgate_pp)={vdd-1.35} v(tgate_pn)={vdd-1.35}

* Start the CMFB where it holds the common mode with data held. The pads' .ic opens its loop
* at the operating point, which leaves pctrl anywhere in the amplifier's range (0.36 V against
* 0.61 V closed on one sample at tt), and the common mode then ramps by up to 0.3 V through the
* measured bits. With no DC current in R_C, ccomp starts on pctrl.
.param pctrl_start=0.6
.ic v(pctrl)={pctrl_start} v(xcm.ccomp)={pctrl_start}

* Keep the far end, which the post script reads, and the CMFB's level
.save v(rx_p) v(rx_n) v(pctrl)

.control
set num_threads=1

* find the CMFB's closed-loop level with data held
op
let pctrl_held = v(pctrl)
alterparam pctrl_start = $&pctrl_held
reset

* Run both patterns in one transient. A maximum step of 15 ps or more moved the mean
* mismatch of sample 1 by 0.2 to 0.3 ps, so 10 ps stays.
tran 2p 17.8n 0 10p
wrdata dcd.txt v(rx_p) v(rx_n)
quit
.endc

.end

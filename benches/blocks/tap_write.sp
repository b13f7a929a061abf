* TAP write testbench
.include {HEADER}
.include {NETLIST}
.include {ROOT}/benches/channel.sp
.include {PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include {ROOT}/benches/tap_write_sources.sp

* supplies, the stage and the tap on their own sources
vslice vdd 0 {vdd}
vstage vdd_stage 0 {vdd}
vtap vdd_tap 0 {vdd}
vlogic vlogic 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* mux outputs, 0.45 V below vdd through the mux's own 0.82 kohm loads
bmux_p mux_src_p 0 v = {vdd} - 0.45*(1 - v(dsrc))
bmux_n mux_src_n 0 v = {vdd} - 0.45*v(dsrc)
rmux_p mux_src_p mux_p 820
rmux_n mux_src_n mux_n 820
cmux_p mux_p 0 3f
cmux_n mux_n 0 3f

* tap inputs, the previous bit inverted at the mux's levels and loads
btap_p tap_src_p 0 v = {vdd} - 0.45*v(dprev)
btap_n tap_src_n 0 v = {vdd} - 0.45*(1 - v(dprev))
rtap_p tap_src_p tap_p 820
rtap_n tap_src_n tap_n 820
ctap_p tap_p 0 3f
ctap_n tap_n 0 3f

* TAP pins from the register through the kit's buffers
xpin1 reg1 0 0 vlogic vlogic tap1 sky130_fd_sc_hd__buf_2
xpin0 reg0 0 0 vlogic vlogic tap0 sky130_fd_sc_hd__buf_2
cwtap1 tap1 0 10f
cwtap0 tap0 0 10f

* ten from en through the kit's buffer, two gate stages as in the tap retimer
xten en 0 0 vlogic vlogic ten sky130_fd_sc_hd__buf_2
cwten ten 0 5f

* comparator clock from the logic through the kit's buffer
xcmpclk cmp_src 0 0 vlogic vlogic cmp_clk sky130_fd_sc_hd__buf_2
cwcmp cmp_clk 0 10f
cflag_cm cm_ok 0 5f

* pre-driver and the stage
xpre vdd vss en mux_p mux_n gate_np gate_nn gate_pp gate_pn predriver
xos vdd_stage vss en gate_np gate_nn gate_pp gate_pn vbn pctrl trim1 trim0 txp txn tap1 tap0 pbias output_stage
vtrim0 trim0 0 0
vtrim1 trim1 0 0

* tap pre-driver and tap stage
xtappre vdd vss ten tap_p tap_n tgate_np tgate_nn tgate_pp tgate_pn tap_predriver
xtap vdd_tap vss en tap1 tap0 tgate_np tgate_nn tgate_pp tgate_pn vbn pbias txp txn tap_stage

* common-mode loop, comparator clock running
vref vref_src 0 0.9
rref vref_src vref_cm 1k
xcm vdd vss en txp txn vref_cm cmp_clk pctrl cm_ok cmfb

* tail DAC against the 100 uA reference, the code set from the control block
* The code is rounded before its bits are taken, so a node voltage a hair under a whole code reads right.
.func code_bit(code, place) {floor(floor(code + 0.5)/place) - 2*floor(floor(code + 0.5)/(2*place))}
vcode code 0 0
bdac0 dac0 0 v = {vdd}*code_bit(v(code), 1)
bdac1 dac1 0 v = {vdd}*code_bit(v(code), 2)
bdac2 dac2 0 v = {vdd}*code_bit(v(code), 4)
bdac3 dac3 0 v = {vdd}*code_bit(v(code), 8)
bdac4 dac4 0 v = {vdd}*code_bit(v(code), 16)
iref iref 0 100u
rref_pin iref 0 1meg
xdac vdd vss en dac4 dac3 dac2 dac1 dac0 iref vbn rep_sense ref_sense bias_ok tail_dac

* pads, output wires and the channel
xpad_p vdd vss txp pad_esd
xpad_n vdd vss txn pad_esd
cwire_p txp vss 15f
cwire_n txn vss 15f
xch txp txn rx_p rx_n channel

.control
set num_threads=1
* Skip the plain Newton start, because it never converges from zero on this deck and every
* operating point ends in gmin stepping anyway.
option noopiter

* find the replica's code by bisection at TAP 0, margin rising with the code
let lower = -1
let upper = 32
let probe = 0
while upper - lower > 1
  let probe = floor((lower + upper)/2)
  alter vcode dc = probe
  op
  if v(ref_sense) > v(rep_sense)
    let upper = probe
  else
    let lower = probe
  end
  destroy
end
if upper > 31
  echo dc_code = failed
  quit 1
end
let dc_code = upper
echo dc_code = $&dc_code
alter vcode dc = dc_code

* PRBS7 from the operating point at TAP 0, then the writes
* Steps up to 20 ps read every figure within 1 % of a 10 ps run at ff_cold_1v89_high and
* ss_cold_1v71_low at the same sampling phase, for two thirds of the CPU time. 30 ps moved
* the smallest far-end samples by up to 2 % and cost no less.
save v(rx_p) v(rx_n) v(pbias) v(vbn) v(vdd) v(cmp_clk) v(cm_ok) v(xcm.cm_bad) v(tap1) v(tap0) v(ten)
tran 1p 136n 0 20p
wrdata far.txt v(rx_p) v(rx_n)
wrdata bias.txt v(pbias) v(vbn)
wrdata flags.txt v(vdd) v(cmp_clk) v(cm_ok) v(xcm.cm_bad) v(tap1) v(tap0) v(ten)
quit
.endc
.end

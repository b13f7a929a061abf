* Pre-driver block testbench
.include {HEADER}
.include {NETLIST}
.include {ROOT}/benches/channel.sp

* supplies, the pre-driver on its own source
vslice vdd 0 {vdd}
vpre vdd_pre 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* data, ones held until 0.2 ns, then 8 zeros, 8 ones and zeros
* vflip at -1 holds the data at zero for the second operating point.
vdata dsrc dflip pwl(0n 1 0.200n 1 0.280n 0 3.400n 0 3.480n 1 6.600n 1 6.680n 0)
vflip dflip 0 0

* mux outputs, 0.45 V below vdd through the mux's own 0.82 kohm loads
bmux_p mux_src_p 0 v = {vdd} - 0.45*(1 - v(dsrc))
bmux_n mux_src_n 0 v = {vdd} - 0.45*v(dsrc)
rmux_p mux_src_p mux_p 820
rmux_n mux_src_n mux_n 820
cmux_p mux_p 0 3f
cmux_n mux_n 0 3f

* pre-driver under test
xpre vdd_pre vss en mux_p mux_n gate_np gate_nn gate_pp gate_pn predriver

* output stage as the load, DAC at mid-scale
xos vdd vss en gate_np gate_nn gate_pp gate_pn vbn pctrl trim1 trim0 txp txn vss vss pbias output_stage
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vref vref_src 0 0.9
rref vref_src vref_cm 1k
vcmp cmp_clk 0 0
xcm vdd vss en txp txn vref_cm cmp_clk pctrl cm_ok cmfb
vdac0 dac0 0 0
vdac1 dac1 0 0
vdac2 dac2 0 0
vdac3 dac3 0 0
vdac4 dac4 0 {vdd}
iref iref 0 100u
rref_pin iref 0 1meg
xdac vdd vss en dac4 dac3 dac2 dac1 dac0 iref vbn rep_sense ref_sense bias_ok tail_dac
xpad_p vdd vss txp pad_esd
xpad_n vdd vss txn pad_esd
cwire_p txp vss 15f
cwire_n txn vss 15f
xch txp txn rx_p rx_n channel

.control
set num_threads=1

* held levels, data one then data zero
op
let i_predriver_ma = -1000*i(vpre)
set np_one = $&v(gate_np)
set nn_one = $&v(gate_nn)
set pp_one = $&v(gate_pp)
set pn_one = $&v(gate_pn)
let p_off = {id:xos:txn:gate_pn:tp1}
set p_off_one = $&p_off
echo i_predriver_ma = $&i_predriver_ma
alter vflip dc = -1
op
set np_zero = $&v(gate_np)
set nn_zero = $&v(gate_nn)
set pp_zero = $&v(gate_pp)
set pn_zero = $&v(gate_pn)
let p_off = {id:xos:txp:gate_pp:tp1}
set p_off_zero = $&p_off
alter vflip dc = 0

let gate_np_high_v = $np_zero
let gate_np_low_v = $np_one
let gate_pp_high_v = $pp_zero
let gate_pp_low_v = $pp_one
let swing_n_v = $np_zero - $np_one
let swing_p_v = $pp_zero - $pp_one
echo gate_np_high_v = $&gate_np_high_v
echo gate_np_low_v = $&gate_np_low_v
echo gate_pp_high_v = $&gate_pp_high_v
echo gate_pp_low_v = $&gate_pp_low_v
echo swing_n_v = $&swing_n_v
echo swing_p_v = $&swing_p_v

* off-side Gm1 PMOS current, the larger of the two held states
let off_one = $p_off_one
let off_zero = $p_off_zero
let i_gm1_p_off_ua = 1e6*off_one
if off_zero > off_one
  let i_gm1_p_off_ua = 1e6*off_zero
end
echo i_gm1_p_off_ua = $&i_gm1_p_off_ua

* edges after eight equal bits, 10-90 % of the held levels
save v(gate_np) v(gate_nn) v(gate_pp) v(gate_pn)
* Start from the held operating point with data one, so the first edge can come at 0.2 ns.
* Steps of up to 10 ps put some twenty points on each 200 ps edge.
tran 1p 8.2n 0 10p
let missing = 0

* data 0 to 1 at 3.4 ns and back at 6.6 ns, each net taken in turn
let from10 = $np_zero + 0.1*($np_one - $np_zero)
let from90 = $np_zero + 0.9*($np_one - $np_zero)
let back10 = $np_one + 0.1*($np_zero - $np_one)
let back90 = $np_one + 0.9*($np_zero - $np_one)
let t10 = -1
let t90 = -1
let u10 = -1
let u90 = -1
meas tran t10 when v(gate_np)=$&from10 cross=1 from=3.4n to=6.6n > /dev/null
meas tran t90 when v(gate_np)=$&from90 cross=1 from=3.4n to=6.6n > /dev/null
meas tran u10 when v(gate_np)=$&back10 cross=1 from=6.6n to=8.2n > /dev/null
meas tran u90 when v(gate_np)=$&back90 cross=1 from=6.6n to=8.2n > /dev/null
if (t10 < 0) | (t90 < 0) | (u10 < 0) | (u90 < 0)
  let missing = missing + 1
end
let fall_np = 1e12*(t90 - t10)
let rise_np = 1e12*(u90 - u10)

let from10 = $nn_zero + 0.1*($nn_one - $nn_zero)
let from90 = $nn_zero + 0.9*($nn_one - $nn_zero)
let back10 = $nn_one + 0.1*($nn_zero - $nn_one)
let back90 = $nn_one + 0.9*($nn_zero - $nn_one)
let t10 = -1
let t90 = -1
let u10 = -1
let u90 = -1
meas tran t10 when v(gate_nn)=$&from10 cross=1 from=3.4n to=6.6n > /dev/null
meas tran t90 when v(gate_nn)=$&from90 cross=1 from=3.4n to=6.6n > /dev/null
meas tran u10 when v(gate_nn)=$&back10 cross=1 from=6.6n to=8.2n > /dev/null
meas tran u90 when v(gate_nn)=$&back90 cross=1 from=6.6n to=8.2n > /dev/null
if (t10 < 0) | (t90 < 0) | (u10 < 0) | (u90 < 0)
  let missing = missing + 1
end
let rise_nn = 1e12*(t90 - t10)
let fall_nn = 1e12*(u90 - u10)

let from10 = $pp_zero + 0.1*($pp_one - $pp_zero)
let from90 = $pp_zero + 0.9*($pp_one - $pp_zero)
let back10 = $pp_one + 0.1*($pp_zero - $pp_one)
let back90 = $pp_one + 0.9*($pp_zero - $pp_one)
let t10 = -1
let t90 = -1
let u10 = -1
let u90 = -1
meas tran t10 when v(gate_pp)=$&from10 cross=1 from=3.4n to=6.6n > /dev/null
meas tran t90 when v(gate_pp)=$&from90 cross=1 from=3.4n to=6.6n > /dev/null
meas tran u10 when v(gate_pp)=$&back10 cross=1 from=6.6n to=8.2n > /dev/null
meas tran u90 when v(gate_pp)=$&back90 cross=1 from=6.6n to=8.2n > /dev/null
if (t10 < 0) | (t90 < 0) | (u10 < 0) | (u90 < 0)
  let missing = missing + 1
end
let fall_pp = 1e12*(t90 - t10)
let rise_pp = 1e12*(u90 - u10)

let from10 = $pn_zero + 0.1*($pn_one - $pn_zero)
let from90 = $pn_zero + 0.9*($pn_one - $pn_zero)
let back10 = $pn_one + 0.1*($pn_zero - $pn_one)
let back90 = $pn_one + 0.9*($pn_zero - $pn_one)
let t10 = -1
let t90 = -1
let u10 = -1
let u90 = -1
meas tran t10 when v(gate_pn)=$&from10 cross=1 from=3.4n to=6.6n > /dev/null
meas tran t90 when v(gate_pn)=$&from90 cross=1 from=3.4n to=6.6n > /dev/null
meas tran u10 when v(gate_pn)=$&back10 cross=1 from=6.6n to=8.2n > /dev/null
meas tran u90 when v(gate_pn)=$&back90 cross=1 from=6.6n to=8.2n > /dev/null
if (t10 < 0) | (t90 < 0) | (u10 < 0) | (u90 < 0)
  let missing = missing + 1
end
let rise_pn = 1e12*(t90 - t10)
let fall_pn = 1e12*(u90 - u10)

* worst edge of the four nets
let edge_rise_ps = rise_np
let edge_fall_ps = fall_np
if rise_nn > edge_rise_ps
  let edge_rise_ps = rise_nn
end
if rise_pp > edge_rise_ps
  let edge_rise_ps = rise_pp
end
if rise_pn > edge_rise_ps
  let edge_rise_ps = rise_pn
end
if fall_nn > edge_fall_ps
  let edge_fall_ps = fall_nn
end
if fall_pp > edge_fall_ps
  let edge_fall_ps = fall_pp
end
if fall_pn > edge_fall_ps
  let edge_fall_ps = fall_pn
end
if missing > 0
  echo edge_rise_ps = failed
  echo edge_fall_ps = failed
else
  echo edge_rise_ps = $&edge_rise_ps
  echo edge_fall_ps = $&edge_fall_ps
end
.endc
.end

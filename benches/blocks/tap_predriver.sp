* Tap pre-driver block testbench
.include {HEADER}
.include {NETLIST}

* supplies, each pre-driver on its own source
vmain vdd_main 0 {vdd}
vtap vdd_tap 0 {vdd}
vload vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vten ten 0 {vdd}

* data, ones held until 2 ns, then 8 zeros, 8 ones, 8 zeros and ones
* vflip at -1 holds the data at zero for the second operating point.
vdata dsrc dflip pwl(0n 1 2.000n 1 2.080n 0 5.200n 0 5.280n 1 8.400n 1 8.480n 0 11.600n 0 11.680n 1)
vflip dflip 0 0

* mux outputs, 0.45 V below vdd through the mux's own 0.82 kohm loads, one copy for each pre-driver
bmux_p mux_src_p 0 v = {vdd} - 0.45*(1 - v(dsrc))
bmux_n mux_src_n 0 v = {vdd} - 0.45*v(dsrc)
rmux_p mux_src_p mux_p 820
rmux_n mux_src_n mux_n 820
cmux_p mux_p 0 3f
cmux_n mux_n 0 3f
rtap_p mux_src_p tap_p 820
rtap_n mux_src_n tap_n 820
ctap_p tap_p 0 3f
ctap_n tap_n 0 3f

* pre-drivers under test
xmain vdd_main vss en mux_p mux_n gate_np gate_nn gate_pp gate_pn predriver
xtap vdd_tap vss ten tap_p tap_n tgate_np tgate_nn tgate_pp tgate_pn tap_predriver

* Load each with a copy of its switches and tail units, bench only
* The unit bias comes from ideal 85 uA sources into one diode unit each, 27 units for Gm1 and 8 for the
* tap, and each switch pair drives its own termination scaled with its current, so both see the same drain swing.
ipb pbias 0 85u
xpdio pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16
inb vdd vbn 85u
xndio vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp1 tp1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 m=27 ad=6.96 as=6.96 pd=49.16 ps=49.16
xtn1 tn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=27 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtpt ttp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 m=8 ad=6.96 as=6.96 pd=49.16 ps=49.16
xtnt ttn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp1p txp gate_pp tp1 tp1 sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92
xsp1n txn gate_pn tp1 tp1 sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92
xsn1p txp gate_np tn1 vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=15 ad=43.5 as=43.5 pd=308.7 ps=308.7
xsn1n txn gate_nn tn1 vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=15 ad=43.5 as=43.5 pd=308.7 ps=308.7
xspt_p ttxp tgate_pp ttp ttp sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=20.88 as=20.88 pd=148.64 ps=148.64
xspt_n ttxn tgate_pn ttp ttp sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=20.88 as=20.88 pd=148.64 ps=148.64
xsnt_p ttxp tgate_np ttn vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=5 ad=13.05 as=13.05 pd=92.9 ps=92.9
xsnt_n ttxn tgate_nn ttn vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=5 ad=13.05 as=13.05 pd=92.9 ps=92.9
vcm cm 0 0.9
rtxp txp cm 50
rtxn txn cm 50
rttxp ttxp cm 169
rttxn ttxn cm 169

.control
set num_threads=1

* Each figure starts from -1 and every meas writes to /dev/null, because a meas result
* line has the form of a figure. A figure that rests on a measure left at -1 prints as failed.

* read held levels with data one (op1), then data zero (op2)
echo "tap_predriver: operating points"
op
let i_main = -1000*i(vmain)
let i_tap = -1000*i(vtap)
set i_main_s = "$&i_main"
set i_tap_s = "$&i_tap"
alter vflip dc = -1
op
alter vflip dc = 0

* switch the tap pre-driver off, as en low does
alter vten dc = 0
op
let i_off = -1e6*i(vtap)
set i_off_s = "$&i_off"
alter vten dc = {vdd}

* edges after eight equal bits, 10-90 % of the held levels
echo "tap_predriver: transient"
save v(gate_np) v(gate_nn) v(gate_pp) v(gate_pn) v(tgate_np) v(tgate_nn) v(tgate_pp) v(tgate_pn)
* Steps up to 5 ps resolve the 200 ps edges, where the 1 ps print step alone would set the limit.
tran 1p 11n 0 5p
echo "tap_predriver: measuring"
let missing = 0

* time each net's edges, data 0 to 1 at 5.2 ns and back at 8.4 ns
* The first edge moves each net from its data-zero level to its data-one level.
let first = vector(8)
let second = vector(8)
let first50 = vector(8)
let second50 = vector(8)
let k = 0
foreach net gate_np gate_nn gate_pp gate_pn tgate_np tgate_nn tgate_pp tgate_pn
  let one = op1.v($net)
  let zero = op2.v($net)
  let from10 = zero + 0.1*(one - zero)
  let from50 = zero + 0.5*(one - zero)
  let from90 = zero + 0.9*(one - zero)
  let back10 = one + 0.1*(zero - one)
  let back50 = one + 0.5*(zero - one)
  let back90 = one + 0.9*(zero - one)
  let t10 = -1
  let t50 = -1
  let t90 = -1
  let u10 = -1
  let u50 = -1
  let u90 = -1
  meas tran t10 when v($net)=$&from10 cross=1 from=5.2n to=8.4n > /dev/null
  meas tran t50 when v($net)=$&from50 cross=1 from=5.2n to=8.4n > /dev/null
  meas tran t90 when v($net)=$&from90 cross=1 from=5.2n to=8.4n > /dev/null
  meas tran u10 when v($net)=$&back10 cross=1 from=8.4n to=11n > /dev/null
  meas tran u50 when v($net)=$&back50 cross=1 from=8.4n to=11n > /dev/null
  meas tran u90 when v($net)=$&back90 cross=1 from=8.4n to=11n > /dev/null
  if (t10 < 0) | (t50 < 0) | (t90 < 0) | (u10 < 0) | (u50 < 0) | (u90 < 0) | (abs(one - zero) < 0.1)
    let missing = missing + 1
  end
  let first[k] = 1e12*(t90 - t10)
  let second[k] = 1e12*(u90 - u10)
  let first50[k] = 1e12*t50
  let second50[k] = 1e12*u50
  let k = k + 1
end

* sort the edges into rises and falls, main pre-driver in 0 to 3, tap in 4 to 7
* The NMOS and PMOS gates of the p side fall on the first edge, and those of the n side rise.
let rise = vector(4)
let fall = vector(4)
let tap_rise = vector(4)
let tap_fall = vector(4)
foreach k 0 2
  let fall[$k] = first[$k]
  let rise[$k] = second[$k]
  let tap_fall[$k] = first[$k + 4]
  let tap_rise[$k] = second[$k + 4]
end
foreach k 1 3
  let rise[$k] = first[$k]
  let fall[$k] = second[$k]
  let tap_rise[$k] = first[$k + 4]
  let tap_fall[$k] = second[$k + 4]
end

* time the tap gates against the main gates, latest and earliest of the eight crossings
let skew = vector(8)
foreach k 0 1 2 3
  let skew[$k] = first50[$k + 4] - first50[$k]
  let skew[$k + 4] = second50[$k + 4] - second50[$k]
end
let skew_late_ps = vecmax(skew)
let skew_early_ps = vecmin(skew)

* print the held levels and swings
echo "tap_predriver: results"
let main_np_high_v = op2.v(gate_np)
let main_np_low_v = op1.v(gate_np)
let main_pp_high_v = op2.v(gate_pp)
let main_pp_low_v = op1.v(gate_pp)
let tap_np_high_v = op2.v(tgate_np)
let tap_np_low_v = op1.v(tgate_np)
let tap_pp_high_v = op2.v(tgate_pp)
let tap_pp_low_v = op1.v(tgate_pp)
let main_swing_n_v = main_np_high_v - main_np_low_v
let main_swing_p_v = main_pp_high_v - main_pp_low_v
let tap_swing_n_v = tap_np_high_v - tap_np_low_v
let tap_swing_p_v = tap_pp_high_v - tap_pp_low_v
let tap_swing_n_ratio = tap_swing_n_v / main_swing_n_v
let tap_swing_p_ratio = tap_swing_p_v / main_swing_p_v
foreach figure main_np_high_v main_np_low_v main_pp_high_v main_pp_low_v tap_np_high_v tap_np_low_v tap_pp_high_v tap_pp_low_v main_swing_n_v main_swing_p_v tap_swing_n_v tap_swing_p_v tap_swing_n_ratio tap_swing_p_ratio
  let value = $figure
  echo "$figure = $&value"
end

* print the edges and the skew
let main_edge_rise_ps = vecmax(rise)
let main_edge_fall_ps = vecmax(fall)
let tap_edge_rise_ps = vecmax(tap_rise)
let tap_edge_fall_ps = vecmax(tap_fall)
let tap_edge_rise_ratio = tap_edge_rise_ps / main_edge_rise_ps
let tap_edge_fall_ratio = tap_edge_fall_ps / main_edge_fall_ps
foreach figure main_edge_rise_ps main_edge_fall_ps tap_edge_rise_ps tap_edge_fall_ps tap_edge_rise_ratio tap_edge_fall_ratio skew_late_ps skew_early_ps
  let value = $figure
  if missing eq 0
    echo "$figure = $&value"
  else
    echo "$figure = failed"
  end
end

* print the supply currents
let i_main_predriver_ma = $i_main_s
let i_tap_predriver_ma = $i_tap_s
let i_tap_off_ua = $i_off_s
echo "i_main_predriver_ma = $&i_main_predriver_ma"
echo "i_tap_predriver_ma = $&i_tap_predriver_ma"
echo "i_tap_off_ua = $&i_tap_off_ua"
.endc
.end

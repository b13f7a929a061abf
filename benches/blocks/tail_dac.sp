* tail_dac and comparator block bench
.include corner.spice
.include circuits/tail_dac.sp
.include circuits/comparator.sp

* Timing: code n is applied from tstart + n*tcode, the comparator fires tfire later
.param tstart=500n tcode=64n tfire=40n
.csparam tstart={tstart}
.csparam tcode={tcode}
.csparam tfire={tfire}

* Supplies, split to measure each block
vvss vss 0 0
vdd_dac vdd_dac vss {vdd}
vdd_cmp vdd_cmp vss {vdd}
vdd_res vdd_res vss {vdd}
vdd_bench vdd_bench vss {vdd}

* Bench inverter
.subckt bench_inv vdd vss in out
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inv

* Enable, low for the first 100 ns
ven en_src vss pwl(0 {vdd} 100n {vdd} 100.1n 0)
xen_drv vdd_bench vss en_src en bench_inv

* Count the code up through all 32 values
vbit0 bit0_src vss pulse({vdd} 0 {tstart+tcode} 100p 100p {tcode-100p} {2*tcode})
vbit1 bit1_src vss pulse({vdd} 0 {tstart+2*tcode} 100p 100p {2*tcode-100p} {4*tcode})
vbit2 bit2_src vss pulse({vdd} 0 {tstart+4*tcode} 100p 100p {4*tcode-100p} {8*tcode})
vbit3 bit3_src vss pulse({vdd} 0 {tstart+8*tcode} 100p 100p {8*tcode-100p} {16*tcode})
vbit4 bit4_src vss pulse({vdd} 0 {tstart+16*tcode} 100p 100p {16*tcode-100p} {32*tcode})
xbit0 vdd_bench vss bit0_src dac0 bench_inv
xbit1 vdd_bench vss bit1_src dac1 bench_inv
xbit2 vdd_bench vss bit2_src dac2 bench_inv
xbit3 vdd_bench vss bit3_src dac3 bench_inv
xbit4 vdd_bench vss bit4_src dac4 bench_inv

* Comparator clock, one 16 ns pulse per code
vclk clk_src vss pulse({vdd} 0 {tstart+tfire} 100p 100p 16n {tcode})
xclk vdd_bench vss clk_src cmp_clk bench_inv

* Reference current sink with its output impedance
viref iref iref_sink 0
iiref iref_sink vss 100u
riref iref_sink vss 1meg
ciref iref_sink vss 1p

* Device under test
xdac vdd_dac vss en dac4 dac3 dac2 dac1 dac0 iref vbn rep_sense ref_sense bias_ok tail_dac
xcmp vdd_cmp vss cmp_clk ref_sense rep_sense cmp_out comparator

* Output tails stand-in, 40 units at 0.25 V
vstand stand_drain vss 0.25
xstand stand_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=40 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one more unit at 0.7 V, near the drain voltage the replica tail sees
vprobe probe_drain vss 0.7
xprobe probe_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Logic loads
xload_cmp vdd_bench vss cmp_out cmp_out_load bench_inv
xload_ok vdd_bench vss bias_ok bias_ok_load bench_inv

* Resolution check: a second comparator sees +-2, 1, 0.5, 0.2, 0.1 mV through the same RC as the sense nodes
.param csense=0.5p
.param vcm={vdd-0.35}
vres_n res_n_src vss {vcm}
vres_p res_p_src vss pwl(0 {vcm}
+ {tstart} {vcm+2m} {tstart+tcode} {vcm+2m} {tstart+tcode+1n} {vcm-2m}
+ {tstart+2*tcode} {vcm-2m} {tstart+2*tcode+1n} {vcm+1m}
+ {tstart+3*tcode} {vcm+1m} {tstart+3*tcode+1n} {vcm-1m}
+ {tstart+4*tcode} {vcm-1m} {tstart+4*tcode+1n} {vcm+0.5m}
+ {tstart+5*tcode} {vcm+0.5m} {tstart+5*tcode+1n} {vcm-0.5m}
+ {tstart+6*tcode} {vcm-0.5m} {tstart+6*tcode+1n} {vcm+0.2m}
+ {tstart+7*tcode} {vcm+0.2m} {tstart+7*tcode+1n} {vcm-0.2m}
+ {tstart+8*tcode} {vcm-0.2m} {tstart+8*tcode+1n} {vcm+0.1m}
+ {tstart+9*tcode} {vcm+0.1m} {tstart+9*tcode+1n} {vcm-0.1m})
rres_p res_p_src res_p 13.5k
rres_n res_n_src res_n 13.5k
cres_p res_p vss {csense}
cres_n res_n vss {csense}
xres vdd_res vss cmp_clk res_p res_n res_out comparator
xload_res vdd_bench vss res_out res_out_load bench_inv

* Cap the step at 20 ps. With 100 ps steps the 0.3 ns comparator decision is not
* resolved and the result at ff and ss_cold is numerical.
.tran 20p {tstart+32*tcode}

.control
set num_threads=1
run
echo "run: transient done"

* Read each code just before its comparator clock and just before the next code
let failures = 0
let itail = vector(32)
let iprobe = vector(32)
let cmp = vector(32)
let n = 0
while n < 32
  let tread = tstart + tcode*n + tfire - 2e-9
  let tout = tstart + tcode*n + tcode - 2e-9
  let m_it = -999
  let m_ip = -999
  let m_out = -999
  meas tran m_it find i(vstand) at=$&tread
  meas tran m_ip find i(vprobe) at=$&tread
  meas tran m_out find v(cmp_out) at=$&tout
  if m_it = -999
    let failures = failures + 1
  end
  if m_ip = -999
    let failures = failures + 1
  end
  if m_out = -999
    let failures = failures + 1
  end
  let itail[n] = -m_it
  let iprobe[n] = -m_ip
  let cmp[n] = m_out
  let n = n + 1
end
echo "run: 32 codes read"

* Find the calibration code and check the sweep
let cal = -1
let monotonic = 1
let order_errors = 0
let minstep = 1
let n = 0
while n < 32
  if cmp[n] > 0.9
    if cal < 0
      let cal = n
    end
  else
    if cal >= 0
      let order_errors = order_errors + 1
    end
  end
  if n > 0
    let step = itail[n] - itail[n-1]
    if step <= 0
      let monotonic = 0
    end
  end
  let n = n + 1
end
let lsb = (itail[31] - itail[0]) / 31
let n = 1
while n < 32
  let step = (itail[n] - itail[n-1]) / lsb
  if step < minstep
    let minstep = step
  end
  let n = n + 1
end

* Supply and bias monitor
let m_idd = -999
let m_iref = -999
let m_idd0 = -999
let m_iref0 = -999
let m_ok0 = -999
let m_ok1 = -999
let t15 = tstart + tcode*15 + tfire - 2e-9
meas tran m_idd find i(vdd_dac) at=$&t15
meas tran m_iref find i(viref) at=$&t15
meas tran m_idd0 find i(vdd_dac) at=90n
meas tran m_iref0 find i(viref) at=90n
meas tran m_ok0 find v(bias_ok) at=90n
let tok = tstart - 10e-9
meas tran m_ok1 find v(bias_ok) at=$&tok
let target = -0.99 * itail[0]
let m_settle = -999
meas tran m_settle when i(vstand)=$&target fall=1
let m_icmp = -999
let tfrom = tstart + 12*tcode
let tto = tstart + 13*tcode
meas tran m_icmp avg i(vdd_cmp) from=$&tfrom to=$&tto
let m_icmp_idle = -999
let tidle = tstart + 12*tcode + 20e-9
meas tran m_icmp_idle find i(vdd_cmp) at=$&tidle
foreach v m_idd m_iref m_idd0 m_iref0 m_ok0 m_ok1 m_settle m_icmp m_icmp_idle
  if $v = -999
    let failures = failures + 1
  end
end

* Resolution: smallest step that every larger step also resolved
let levels = vector(5)
let levels[0] = 2
let levels[1] = 1
let levels[2] = 0.5
let levels[3] = 0.2
let levels[4] = 0.1
let resolution = 999
let k = 0
let good = 1
while k < 5
  let tpos = tstart + tcode*(2*k) + tcode - 2e-9
  let tneg = tstart + tcode*(2*k+1) + tcode - 2e-9
  let m_pos = -999
  let m_neg = -999
  meas tran m_pos find v(res_out) at=$&tpos
  meas tran m_neg find v(res_out) at=$&tneg
  if m_pos = -999
    let failures = failures + 1
  end
  if m_neg = -999
    let failures = failures + 1
  end
  if m_pos < 0.9
    let good = 0
  end
  if m_neg > 0.9
    let good = 0
  end
  if good = 1
    let resolution = levels[k]
  end
  let k = k + 1
end

* Report
let calc = cal
if cal < 0
  let calc = 0
end
let v_ma = itail[0] * 1e3
echo "i_tail_ma_0 = $&v_ma"
let v_ma = itail[15] * 1e3
echo "i_tail_ma_15 = $&v_ma"
let v_ma = itail[31] * 1e3
echo "i_tail_ma_31 = $&v_ma"
echo "cal_code = $&cal"
let v_ma = itail[calc] * 1e3
echo "i_tail_ma_cal = $&v_ma"
let v_ma = iprobe[calc] * 40e3
echo "i_tail_07_ma_cal = $&v_ma"
let v_ma = iprobe[15] * 40e3
echo "i_tail_07_ma_15 = $&v_ma"
let v_ua = lsb * 1e6
echo "lsb_ua = $&v_ua"
echo "dnl_min_lsb = $&minstep"
echo "monotonic = $&monotonic"
echo "cal_order_errors = $&order_errors"
let v_ma = (-m_idd - m_iref) * 1e3
echo "idd_ma = $&v_ma"
let v_ua = m_iref * 1e6
echo "iref_ua = $&v_ua"
let v_ua = (-m_idd0 - m_iref0) * 1e6
echo "idd_en0_ua = $&v_ua"
echo "bias_ok_en0_v = $&m_ok0"
let v_ns = (m_settle - 100e-9) * 1e9
echo "bias_settle_ns = $&v_ns"
echo "bias_ok_en1_v = $&m_ok1"
let v_ua = -m_icmp * 1e6
echo "cmp_avg_ua = $&v_ua"
let v_ua = -m_icmp_idle * 1e6
echo "cmp_idle_ua = $&v_ua"
echo "cmp_resolution_mv = $&resolution"
echo "meas_failures = $&failures"
.endc
.end

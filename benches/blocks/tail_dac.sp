* tail_dac and comparator block bench
.include {HEADER}
.include {NETLIST}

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

* Hold the step to 20 ps from 0.1 ns before to 1.5 ns after each comparator clock edge,
* through breakpoints every 20 ps that repeat with each code. With 100 ps steps the 0.3 ns
* decision is not resolved and the result at ff and ss_cold is numerical. Elsewhere only
* the sense filters and the bias move, so a 1 ns cap is enough and the run takes about
* 25 CPU seconds instead of 3 minutes. The guide follows tcode and tfire by hand.
vguide guide vss pwl(
+ 0n 0 39.9n 0 39.92n 0 39.94n 0 39.96n 0 39.98n 0 40n 0 40.02n 0
+ 40.04n 0 40.06n 0 40.08n 0 40.1n 0 40.12n 0 40.14n 0 40.16n 0 40.18n 0
+ 40.2n 0 40.22n 0 40.24n 0 40.26n 0 40.28n 0 40.3n 0 40.32n 0 40.34n 0
+ 40.36n 0 40.38n 0 40.4n 0 40.42n 0 40.44n 0 40.46n 0 40.48n 0 40.5n 0
+ 40.52n 0 40.54n 0 40.56n 0 40.58n 0 40.6n 0 40.62n 0 40.64n 0 40.66n 0
+ 40.68n 0 40.7n 0 40.72n 0 40.74n 0 40.76n 0 40.78n 0 40.8n 0 40.82n 0
+ 40.84n 0 40.86n 0 40.88n 0 40.9n 0 40.92n 0 40.94n 0 40.96n 0 40.98n 0
+ 41n 0 41.02n 0 41.04n 0 41.06n 0 41.08n 0 41.1n 0 41.12n 0 41.14n 0
+ 41.16n 0 41.18n 0 41.2n 0 41.22n 0 41.24n 0 41.26n 0 41.28n 0 41.3n 0
+ 41.32n 0 41.34n 0 41.36n 0 41.38n 0 41.4n 0 41.42n 0 41.44n 0 41.46n 0
+ 41.48n 0 41.5n 0 64n 0) r=0 td={tstart}
rguide guide vss 1meg
.tran 20p {tstart+32*tcode} 0 1n

.control
set num_threads=1

* stop if the step guide no longer matches the comparator timing
if (tcode ne 64n) | (tfire ne 40n)
  echo "Error: vguide assumes tcode = 64 ns and tfire = 40 ns"
  quit 1
end

echo "tail_dac: transient, 32 codes"
run
echo "tail_dac: transient done"

* Every measure starts from -999 and writes to /dev/null, because its own result line
* has the form of a figure. A figure that rests on a measure left at -999 prints as failed.

* read each code just before its comparator clock and just before the next code
let codes_lost = 0
let sense_margin = v(ref_sense) - v(rep_sense)
let itail = vector(32)
let iprobe = vector(32)
let cmp = vector(32)
let margin = vector(32)
let n = 0
while n lt 32
  let tread = tstart + tcode * n + tfire - 2e-9
  let tout = tstart + tcode * n + tcode - 2e-9
  let m_it = -999
  let m_ip = -999
  let m_out = -999
  let m_margin = -999
  meas tran m_it find i(vstand) at=$&tread > /dev/null
  meas tran m_ip find i(vprobe) at=$&tread > /dev/null
  meas tran m_out find v(cmp_out) at=$&tout > /dev/null
  meas tran m_margin find sense_margin at=$&tread > /dev/null
  if (m_it eq -999) | (m_ip eq -999) | (m_out eq -999) | (m_margin eq -999)
    let codes_lost = codes_lost + 1
  end
  let itail[n] = -m_it
  let iprobe[n] = -m_ip
  let cmp[n] = m_out
  let margin[n] = m_margin
  let n = n + 1
end
echo "tail_dac: 32 codes read"

* find the calibration code and check the sweep
let half = v(vdd_bench)[0] / 2
let cal = -1
let monotonic = 1
let order_errors = 0
let n = 0
while n lt 32
  if cmp[n] gt half
    if cal lt 0
      let cal = n
    end
  else
    if cal ge 0
      let order_errors = order_errors + 1
    end
  end
  if n gt 0
    if itail[n] le itail[n - 1]
      let monotonic = 0
    end
  end
  let n = n + 1
end
let lsb = (itail[31] - itail[0]) / 31
let minstep = 1
let n = 1
while n lt 32
  let step = (itail[n] - itail[n - 1]) / lsb
  if step lt minstep
    let minstep = step
  end
  let n = n + 1
end

* read the supply, the reference and the bias monitor
let m_idd = -999
let m_iref = -999
let m_idd0 = -999
let m_iref0 = -999
let m_ok0 = -999
let m_ok1 = -999
let t15 = tstart + tcode * 15 + tfire - 2e-9
meas tran m_idd find i(vdd_dac) at=$&t15 > /dev/null
meas tran m_iref find i(viref) at=$&t15 > /dev/null
meas tran m_idd0 find i(vdd_dac) at=90n > /dev/null
meas tran m_iref0 find i(viref) at=90n > /dev/null
meas tran m_ok0 find v(bias_ok) at=90n > /dev/null
let tok = tstart - 10e-9
meas tran m_ok1 find v(bias_ok) at=$&tok > /dev/null

* time the tail current to 99 % of its code 0 value after en rises at 100 ns
let target = -0.99 * itail[0]
let m_settle = -999
meas tran m_settle when i(vstand)=$&target fall=1 > /dev/null

* average the comparator current over one code, and read it idle
let m_icmp = -999
let tfrom = tstart + 12 * tcode
let tto = tstart + 13 * tcode
meas tran m_icmp avg i(vdd_cmp) from=$&tfrom to=$&tto > /dev/null
let m_icmp_idle = -999
let tidle = tstart + 12 * tcode + 20e-9
meas tran m_icmp_idle find i(vdd_cmp) at=$&tidle > /dev/null

* find the smallest input step that every larger step also resolved
let levels = vector(5)
let levels[0] = 2
let levels[1] = 1
let levels[2] = 0.5
let levels[3] = 0.2
let levels[4] = 0.1
let resolution = -1
let resolution_lost = 0
let good = 1
let k = 0
while k lt 5
  let tpos = tstart + tcode * (2 * k) + tcode - 2e-9
  let tneg = tstart + tcode * (2 * k + 1) + tcode - 2e-9
  let m_pos = -999
  let m_neg = -999
  meas tran m_pos find v(res_out) at=$&tpos > /dev/null
  meas tran m_neg find v(res_out) at=$&tneg > /dev/null
  if (m_pos eq -999) | (m_neg eq -999)
    let resolution_lost = resolution_lost + 1
  end
  if m_pos lt half
    let good = 0
  end
  if m_neg gt half
    let good = 0
  end
  if good eq 1
    let resolution = levels[k]
  end
  let k = k + 1
end

* print the DAC figures
echo "tail_dac: results"
if codes_lost eq 0
  let value = itail[0] * 1e3
  echo "i_tail_ma_0 = $&value"
  let value = itail[15] * 1e3
  echo "i_tail_ma_15 = $&value"
  let value = itail[31] * 1e3
  echo "i_tail_ma_31 = $&value"
  let value = iprobe[15] * 40e3
  echo "i_tail_07_ma_15 = $&value"
  let value = lsb * 1e6
  echo "lsb_ua = $&value"
  echo "dnl_min_lsb = $&minstep"
  echo "monotonic = $&monotonic"
else
  foreach figure i_tail_ma_0 i_tail_ma_15 i_tail_ma_31 i_tail_07_ma_15 lsb_ua dnl_min_lsb monotonic
    echo "$figure = failed"
  end
end

* print the replica against the reference at every code
let n = 0
while n lt 32
  let value = margin[n] * 1e3
  if codes_lost eq 0
    echo "margin_mv_c$&n = $&value"
  else
    echo "margin_mv_c$&n = failed"
  end
  let n = n + 1
end

* print the calibration figures, which fail where no code trips the comparator
if (codes_lost eq 0) & (cal ge 0)
  echo "cal_code = $&cal"
  let value = itail[cal] * 1e3
  echo "i_tail_ma_cal = $&value"
  let value = iprobe[cal] * 40e3
  echo "i_tail_07_ma_cal = $&value"
  echo "cal_order_errors = $&order_errors"
else
  foreach figure cal_code i_tail_ma_cal i_tail_07_ma_cal cal_order_errors
    echo "$figure = failed"
  end
end

* print the supply and bias figures
if (m_idd ne -999) & (m_iref ne -999)
  let value = (-m_idd - m_iref) * 1e3
  echo "idd_ma = $&value"
  let value = m_iref * 1e6
  echo "iref_ua = $&value"
else
  echo "idd_ma = failed"
  echo "iref_ua = failed"
end
if (m_idd0 ne -999) & (m_iref0 ne -999)
  let value = (-m_idd0 - m_iref0) * 1e6
  echo "idd_en0_ua = $&value"
else
  echo "idd_en0_ua = failed"
end
if m_ok0 ne -999
  echo "bias_ok_en0_v = $&m_ok0"
else
  echo "bias_ok_en0_v = failed"
end
if m_ok1 ne -999
  echo "bias_ok_en1_v = $&m_ok1"
else
  echo "bias_ok_en1_v = failed"
end
if (m_settle ne -999) & (codes_lost eq 0)
  let value = (m_settle - 100e-9) * 1e9
  echo "bias_settle_ns = $&value"
else
  echo "bias_settle_ns = failed"
end
if m_icmp ne -999
  let value = -m_icmp * 1e6
  echo "cmp_avg_ua = $&value"
else
  echo "cmp_avg_ua = failed"
end
if m_icmp_idle ne -999
  let value = -m_icmp_idle * 1e6
  echo "cmp_idle_ua = $&value"
else
  echo "cmp_idle_ua = failed"
end
if (resolution_lost eq 0) & (resolution gt 0)
  echo "cmp_resolution_mv = $&resolution"
else
  echo "cmp_resolution_mv = failed"
end
.endc
.end

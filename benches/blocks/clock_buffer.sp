* Clock buffer testbench
.include {HEADER}
.include {NETLIST}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* clock sources, 50 ps edges through 50 ohm into the pin capacitance
vsource_p src_p 0 pulse(0 {vdd} 100p 50p 50p 350p 800p)
vsource_n src_n 0 pulse({vdd} 0 100p 50p 50p 350p 800p)
rsource_p src_p clk_p 50
rsource_n src_n clk_n 50
cpin_p clk_p 0 100f
cpin_n clk_n 0 100f

* device under test and its clock-tree load
xbuffer vdd vss clk_p clk_n ck ckb clock_buffer
cload_ck ck 0 150f
cload_ckb ckb 0 150f

.control
set num_threads=1
echo "clock_buffer: transient, 10 clock periods"
tran 0.5p 8n 0 2p
echo "clock_buffer: measuring the fifth period"

* set mid-supply and edge levels
let vmid = v(vdd)[0] / 2
let vlow = v(vdd)[0] * 0.2
let vhigh = v(vdd)[0] * 0.8
set vm = "$&vmid"
set vl = "$&vlow"
set vh = "$&vhigh"

* start every measure from -1 so that a failed one is seen
* Each measure writes to /dev/null because its own result line has the form of a figure.
let t_ck_r = -1
let t_ck_f = -1
let t_ck_r2 = -1
let t_ckb_f = -1
let t_ckb_r = -1
let t_ckb_f2 = -1
let t_in_r = -1
let t_ck_20 = -1
let t_ck_80 = -1
let t_ck_80f = -1
let t_ck_20f = -1
let t_ckb_20 = -1
let t_ckb_80 = -1
let t_ckb_80f = -1
let t_ckb_20f = -1
let i_avg = 1

* measure the fifth clock period
meas tran t_ck_r when v(ck)=$vm rise=5 > /dev/null
meas tran t_ck_f when v(ck)=$vm fall=5 > /dev/null
meas tran t_ck_r2 when v(ck)=$vm rise=6 > /dev/null
meas tran t_ckb_f when v(ckb)=$vm fall=5 > /dev/null
meas tran t_ckb_r when v(ckb)=$vm rise=5 > /dev/null
meas tran t_ckb_f2 when v(ckb)=$vm fall=6 > /dev/null
meas tran t_in_r when v(clk_p)=$vm rise=5 > /dev/null
meas tran t_ck_20 when v(ck)=$vl rise=5 > /dev/null
meas tran t_ck_80 when v(ck)=$vh rise=5 > /dev/null
meas tran t_ck_80f when v(ck)=$vh fall=5 > /dev/null
meas tran t_ck_20f when v(ck)=$vl fall=5 > /dev/null
meas tran t_ckb_20 when v(ckb)=$vl rise=5 > /dev/null
meas tran t_ckb_80 when v(ckb)=$vh rise=5 > /dev/null
meas tran t_ckb_80f when v(ckb)=$vh fall=5 > /dev/null
meas tran t_ckb_20f when v(ckb)=$vl fall=5 > /dev/null

* average the supply current over four whole periods
meas tran i_avg avg i(vsupply) from=4n to=7.2n > /dev/null

* compute the figures
let ck_duty_ps = ((t_ck_f - t_ck_r) - (t_ck_r2 - t_ck_f)) * 1e12
let ckb_duty_ps = ((t_ckb_f2 - t_ckb_r) - (t_ckb_r - t_ckb_f)) * 1e12
let skew_rise_ps = (t_ck_r - t_ckb_f) * 1e12
let skew_fall_ps = (t_ck_f - t_ckb_r) * 1e12
let skew_ps = skew_rise_ps
if abs(skew_fall_ps) gt abs(skew_rise_ps)
  let skew_ps = skew_fall_ps
end
let delay_ps = (t_ck_r - t_in_r) * 1e12
let rise_ps = (t_ck_80 - t_ck_20) * 1e12
let fall_ps = (t_ck_20f - t_ck_80f) * 1e12
let ckb_rise_ps = (t_ckb_80 - t_ckb_20) * 1e12
let ckb_fall_ps = (t_ckb_20f - t_ckb_80f) * 1e12
let idd_ma = -i_avg * 1e3

* mark the figures whose measures failed
let ck_ok = (t_ck_r gt 0) & (t_ck_f gt 0) & (t_ck_r2 gt 0)
let ckb_ok = (t_ckb_f gt 0) & (t_ckb_r gt 0) & (t_ckb_f2 gt 0)
let skew_ok = (t_ck_r gt 0) & (t_ck_f gt 0) & (t_ckb_f gt 0) & (t_ckb_r gt 0)
let edge_ok = (t_ck_20 gt 0) & (t_ck_80 gt 0) & (t_ck_80f gt 0) & (t_ck_20f gt 0)
let edgeb_ok = (t_ckb_20 gt 0) & (t_ckb_80 gt 0) & (t_ckb_80f gt 0) & (t_ckb_20f gt 0)
let valid = vector(11)
let valid[0] = ck_ok
let valid[1] = ckb_ok
let valid[2] = skew_ok
let valid[3] = skew_ok
let valid[4] = skew_ok
let valid[5] = (t_ck_r gt 0) & (t_in_r gt 0)
let valid[6] = edge_ok
let valid[7] = edge_ok
let valid[8] = edgeb_ok
let valid[9] = edgeb_ok
let valid[10] = (i_avg lt 0) & (time[length(time) - 1] ge 7.2n)

* print the figures
echo "clock_buffer: results"
let k = 0
foreach figure ck_duty_ps ckb_duty_ps skew_ps skew_rise_ps skew_fall_ps delay_ps rise_ps fall_ps ckb_rise_ps ckb_fall_ps idd_ma
  let value = $figure
  if valid[k]
    echo "$figure = $&value"
  else
    echo "$figure = failed"
  end
  let k = k + 1
end
.endc

.end

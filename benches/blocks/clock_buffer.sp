* Clock buffer testbench
.include corner.spice
.include circuits/clock_buffer.sp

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

* mid-supply and edge levels
let vmid = v(vdd)[0] / 2
let vlow = v(vdd)[0] * 0.2
let vhigh = v(vdd)[0] * 0.8
set vm = "$&vmid"
set vl = "$&vlow"
set vh = "$&vhigh"

* clear results so a failed measure shows up
let t_ck_r = 0
let t_ck_f = 0
let t_ck_r2 = 0
let t_ckb_f = 0
let t_ckb_r = 0
let t_ckb_f2 = 0
let t_in_r = 0
let t_ck_20 = 0
let t_ck_80 = 0
let t_ck_80f = 0
let t_ck_20f = 0
let t_ckb_20 = 0
let t_ckb_80 = 0
let t_ckb_80f = 0
let t_ckb_20f = 0
let i_avg = 0

* measure the fifth clock period
meas tran t_ck_r when v(ck)=$vm rise=5
meas tran t_ck_f when v(ck)=$vm fall=5
meas tran t_ck_r2 when v(ck)=$vm rise=6
meas tran t_ckb_f when v(ckb)=$vm fall=5
meas tran t_ckb_r when v(ckb)=$vm rise=5
meas tran t_ckb_f2 when v(ckb)=$vm fall=6
meas tran t_in_r when v(clk_p)=$vm rise=5
meas tran t_ck_20 when v(ck)=$vl rise=5
meas tran t_ck_80 when v(ck)=$vh rise=5
meas tran t_ck_80f when v(ck)=$vh fall=5
meas tran t_ck_20f when v(ck)=$vl fall=5
meas tran t_ckb_20 when v(ckb)=$vl rise=5
meas tran t_ckb_80 when v(ckb)=$vh rise=5
meas tran t_ckb_80f when v(ckb)=$vh fall=5
meas tran t_ckb_20f when v(ckb)=$vl fall=5

* average supply current over four whole periods
meas tran i_avg avg i(vsupply) from=4n to=7.2n

* check every measure
let failed = 0
if t_ck_r = 0 | t_ck_f = 0 | t_ck_r2 = 0 | t_ckb_f = 0 | t_ckb_r = 0 | t_ckb_f2 = 0
  let failed = 1
end
if t_in_r = 0 | t_ck_20 = 0 | t_ck_80 = 0 | t_ck_80f = 0 | t_ck_20f = 0
  let failed = 1
end
if t_ckb_20 = 0 | t_ckb_80 = 0 | t_ckb_80f = 0 | t_ckb_20f = 0 | i_avg = 0
  let failed = 1
end
if failed = 1
  echo "ERROR: a measure did not run"
end

* figures
let ck_duty_ps = ((t_ck_f - t_ck_r) - (t_ck_r2 - t_ck_f)) * 1e12
let ckb_duty_ps = ((t_ckb_f2 - t_ckb_r) - (t_ckb_r - t_ckb_f)) * 1e12
let skew_rise_ps = (t_ck_r - t_ckb_f) * 1e12
let skew_fall_ps = (t_ck_f - t_ckb_r) * 1e12
let skew_ps = skew_rise_ps
if abs(skew_fall_ps) > abs(skew_rise_ps)
  let skew_ps = skew_fall_ps
end
let delay_ps = (t_ck_r - t_in_r) * 1e12
let rise_ps = (t_ck_80 - t_ck_20) * 1e12
let fall_ps = (t_ck_20f - t_ck_80f) * 1e12
let ckb_rise_ps = (t_ckb_80 - t_ckb_20) * 1e12
let ckb_fall_ps = (t_ckb_20f - t_ckb_80f) * 1e12
let idd_ma = -i_avg * 1e3

echo "clock_buffer results"
print ck_duty_ps
print ckb_duty_ps
print skew_ps
print skew_rise_ps
print skew_fall_ps
print delay_ps
print rise_ps
print fall_ps
print ckb_rise_ps
print ckb_fall_ps
print idd_ma
print failed
.endc

.end

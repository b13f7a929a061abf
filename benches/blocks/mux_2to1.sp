* mux_2to1 testbench
.include {HEADER}
.include {NETLIST}

* Supplies, with the drivers and the pre-driver on their own rails
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vpre vpre 0 {vdd}
vss vss 0 0

* Hold en high in the transient and low in the final operating point
ven en_src 0 dc 0 pwl(0 {vdd} 1n {vdd})
ren en_src en 1k

* Drive the clock phases through 50 ohm into inverters
vckin ck_src 0 pwl(0 {vdd} 0.975n {vdd} 1.025n 0 1.375n 0 1.425n {vdd} 1.775n {vdd}) r=0.975n
vckbin ckb_src 0 pwl(0 0 0.975n 0 1.025n {vdd} 1.375n {vdd} 1.425n 0 1.775n 0) r=0.975n
rck ck_src ck_in 50
rckb ckb_src ckb_in 50
xck_n ck ck_in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck_p ck ck_in vdrv vdrv sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xckb_n ckb ckb_in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xckb_p ckb ckb_in vdrv vdrv sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Add the rest of the clock load in the slice
cck ck 0 100f
cckb ckb 0 100f

* Drive complemented data into inverters, 120 ps after ck rises at the pins
vdin_even din_even 0 pwl(
+ 0.000n {vdd} 1.146n {vdd} 1.196n 0 2.746n 0 2.796n {vdd} 4.346n {vdd}
+ 4.396n 0 9.946n 0 9.996n {vdd} 10.746n {vdd} 10.796n 0 11.546n 0
+ 11.596n {vdd} 12.346n {vdd} 12.396n 0 13.146n 0 13.196n {vdd} 14.746n {vdd}
+ 14.796n 0 15.546n 0 15.596n {vdd} 16.346n {vdd} 16.396n 0 17.146n 0
+ 17.196n {vdd} 17.946n {vdd} 17.996n 0 18.746n 0 18.796n {vdd})
vdin_odd din_odd 0 pwl(
+ 0.000n {vdd} 1.146n {vdd} 1.196n 0 2.746n 0 2.796n {vdd} 9.146n {vdd}
+ 9.196n 0 9.946n 0 9.996n {vdd} 10.746n {vdd} 10.796n 0 11.546n 0
+ 11.596n {vdd} 12.346n {vdd} 12.396n 0 13.146n 0 13.196n {vdd} 13.946n {vdd}
+ 13.996n 0 14.746n 0 14.796n {vdd} 15.546n {vdd} 15.596n 0 16.346n 0
+ 16.396n {vdd} 17.146n {vdd} 17.196n 0 17.946n 0 17.996n {vdd})
rdin_even din_even din_even_in 50
rdin_odd din_odd din_odd_in 50
xde_n d_even din_even_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xde_p d_even din_even_in vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdo_n d_odd din_odd_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdo_p d_odd din_odd_in vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Device under test
xmux vdd vss en ck ckb d_even d_odd mux_p mux_n mux_2to1

* Load with the pre-driver and its Gm1 gate load
xpre vpre vss en mux_p mux_n gate_np gate_nn gate_pp gate_pn predriver
cwout_p mux_p 0 3f
cwout_n mux_n 0 3f
cgate_np gate_np 0 150f
cgate_nn gate_nn 0 150f
cgate_pp gate_pp 0 150f
cgate_pn gate_pn 0 150f

.tran 1p 20.6n

.control
set num_threads=1
echo "mux_2to1: transient"
run
echo "mux_2to1: transient done, measuring"

* Every measure starts from -1 and writes to /dev/null, because its own result line has
* the form of a figure. A figure that rests on a measure left at -1 prints as failed.

* set bit timing (bit j is selected from the ck edge at 1.4 ns + j x 0.4 ns)
let t_first = 1.4n
let t_bit = 0.4n
let vd = v(mux_p) - v(mux_n)
let t_end = time[length(time) - 1]

* check every bit at its centre
compose expected values 1 1 1 1 0 0 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 0 1 1 0 0 1 1 0 0 0 1 1 0 0 1 1 0 0 1 1 0 0 0 0 0
let bits_ok = 0
let bits_lost = 0
let j = 0
while j lt 48
  let t_mid = t_first + t_bit * j + 0.25n
  let sample = -10
  meas tran sample find vd at=$&t_mid > /dev/null
  if sample eq -10
    let bits_lost = bits_lost + 1
  end
  if (sample gt 0.1) & (expected[j] eq 1)
    let bits_ok = bits_ok + 1
  end
  if (sample lt -0.1) & (sample gt -5) & (expected[j] eq 0)
    let bits_ok = bits_ok + 1
  end
  let j = j + 1
end

* read settled levels after the 1111 and 0000 runs
let t_high = t_first + t_bit * 4
let t_low = t_first + t_bit * 8
let vp_high = -1
let vp_low = -1
let vn_high = -1
let vn_low = -1
meas tran vp_high find v(mux_p) at=$&t_high > /dev/null
meas tran vp_low find v(mux_p) at=$&t_low > /dev/null
meas tran vn_high find v(mux_n) at=$&t_low > /dev/null
meas tran vn_low find v(mux_n) at=$&t_high > /dev/null
let levels_ok = (vp_high gt 0) & (vp_low gt 0) & (vn_high gt 0) & (vn_low gt 0)
let high_v = vp_high
let low_v = vp_low
let swing_mv = 1000 * (vp_high - vp_low)
let swing_n_mv = 1000 * (vn_high - vn_low)

* measure differential 20-80 % edges at the ends of those runs
let vd_high = vp_high - vn_low
let vd_low = vp_low - vn_high
let v20 = vd_low + 0.2 * (vd_high - vd_low)
let v80 = vd_low + 0.8 * (vd_high - vd_low)
let t_fall = t_high - 0.1n
let t_rise = t_low - 0.1n
let rise_time = -1
let fall_time = -1
meas tran rise_time trig vd val=$&v20 rise=1 td=$&t_rise targ vd val=$&v80 rise=1 td=$&t_rise > /dev/null
meas tran fall_time trig vd val=$&v80 fall=1 td=$&t_fall targ vd val=$&v20 fall=1 td=$&t_fall > /dev/null
let rise_ps = 1e12 * rise_time
let fall_ps = 1e12 * fall_time

* measure data arrival after the ck edge of bit 3
let t_edge = t_first + t_bit * 3 - 0.1n
let ck_cross = -1
let data_cross = -1
let supply = -1
meas tran supply find v(vdd) at=$&t_edge > /dev/null
let half_supply = 0.5 * supply
meas tran ck_cross when v(ck)=v(ckb) td=$&t_edge cross=1 > /dev/null
meas tran data_cross when v(d_even)=$&half_supply td=$&t_edge cross=1 > /dev/null
let data_delay_ps = 1e12 * (data_cross - ck_cross)
let delay_ok = (supply gt 0) & (ck_cross gt 0) & (data_cross gt 0)

* find output and clock crossings at each bit boundary that has one
let crossings_lost = 0
let x = vector(48) * 0 - 1
let c = vector(48) * 0 - 1
let vx = vector(48) * 0 - 1
foreach j 10 11 12 13 14 15 16 17 18 19 20 22 24 26 28 30 35 37 39 41 43
  let t_search = t_first + t_bit * $j - 0.1n
  let x_j = -1
  let c_j = -1
  let vx_j = -1
  meas tran x_j when v(mux_p)=v(mux_n) td=$&t_search cross=1 > /dev/null
  meas tran c_j when v(ck)=v(ckb) td=$&t_search cross=1 > /dev/null
  meas tran vx_j find v(mux_p) when v(mux_p)=v(mux_n) td=$&t_search cross=1 > /dev/null
  if (x_j lt 0) | (c_j lt 0) | (vx_j lt 0)
    let crossings_lost = crossings_lost + 1
  end
  let x[$j] = x_j
  let c[$j] = c_j
  let vx[$j] = vx_j
end
echo "mux_2to1: crossings found"

* average the supply current over whole clock periods
let idd_on = 1
meas tran idd_on avg i(vdd) from=1n to=20.2n > /dev/null
let idd_ma = -1000 * idd_on

* print bits and levels
if bits_lost eq 0
  echo "bits_ok = $&bits_ok"
else
  echo "bits_ok = failed"
end
foreach figure high_v low_v swing_mv swing_n_mv
  let value = $figure
  if levels_ok
    echo "$figure = $&value"
  else
    echo "$figure = failed"
  end
end
foreach figure rise_ps fall_ps
  let value = $figure
  if levels_ok & (value gt 0)
    echo "$figure = $&value"
  else
    echo "$figure = failed"
  end
end
if delay_ok
  echo "data_delay_ps = $&data_delay_ps"
else
  echo "data_delay_ps = failed"
end

* print every UI of the 1010 pattern
let even_sum = 0
let odd_sum = 0
foreach j 10 12 14 16 18
  let ui_ps = 1e12 * (x[$j + 1] - x[$j])
  let even_sum = even_sum + ui_ps
  if crossings_lost eq 0
    echo "ui_1010_even_$j = $&ui_ps"
  else
    echo "ui_1010_even_$j = failed"
  end
end
foreach j 11 13 15 17 19
  let ui_ps = 1e12 * (x[$j + 1] - x[$j])
  let odd_sum = odd_sum + ui_ps
  if crossings_lost eq 0
    echo "ui_1010_odd_$j = $&ui_ps"
  else
    echo "ui_1010_odd_$j = failed"
  end
end
let ui_mismatch_ps = (even_sum - odd_sum) / 5

* print the 1100 runs that start on an even or an odd bit
foreach j 22 24 26 28
  let run_ps = 1e12 * (x[$j + 2] - x[$j])
  if crossings_lost eq 0
    echo "run_1100_even_$j = $&run_ps"
  else
    echo "run_1100_even_$j = failed"
  end
end
foreach j 35 37 39 41
  let run_ps = 1e12 * (x[$j + 2] - x[$j])
  if crossings_lost eq 0
    echo "run_1100_odd_$j = $&run_ps"
  else
    echo "run_1100_odd_$j = failed"
  end
end

* Rebuild the single UIs of the 1100 pattern from the clock crossings, because only every
* second boundary has an output crossing. An even bit lasts ck low + delay(rise) - delay(fall).
let delay_fall = 0
let delay_rise = 0
foreach j 22 24 26 28 30
  let delay_fall = delay_fall + (x[$j] - c[$j]) / 5
end
foreach j 35 37 39 41 43
  let delay_rise = delay_rise + (x[$j] - c[$j]) / 5
end
let ck_low = 0
let ck_high = 0
foreach j 10 12 14 16 18
  let ck_low = ck_low + (c[$j + 1] - c[$j]) / 5
end
foreach j 11 13 15 17 19
  let ck_high = ck_high + (c[$j + 1] - c[$j]) / 5
end
let delay_fall_ps = 1e12 * delay_fall
let delay_rise_ps = 1e12 * delay_rise
let ui_1100_even_ps = 1e12 * (ck_low + delay_rise - delay_fall)
let ui_1100_odd_ps = 1e12 * (ck_high + delay_fall - delay_rise)
let ui_mismatch_1100_ps = ui_1100_even_ps - ui_1100_odd_ps
let ck_duty_ps = 1e12 * (ck_high - ck_low)

* average the crossing level
let vx_sum = 0
foreach j 10 11 12 13 14 15 16 17 18 19 20 22 24 26 28 30 35 37 39 41 43
  let vx_sum = vx_sum + vx[$j]
end
let vcross_v = vx_sum / 21

* print the crossing figures
foreach figure ui_mismatch_ps ck_duty_ps delay_fall_ps delay_rise_ps ui_1100_even_ps ui_1100_odd_ps ui_mismatch_1100_ps vcross_v
  let value = $figure
  if crossings_lost eq 0
    echo "$figure = $&value"
  else
    echo "$figure = failed"
  end
end
if (idd_on lt 0) & (t_end ge 20.2n)
  echo "idd_ma = $&idd_ma"
else
  echo "idd_ma = failed"
end

* check the static current with en low
echo "mux_2to1: operating point with en low"
let op_ran = 0
op
let op_ran = length(v(mux_p))
if op_ran gt 0
  let idd_off_ua = -1e6 * i(vdd)
  echo "idd_off_ua = $&idd_off_ua"
else
  echo "idd_off_ua = failed"
end
.endc
.end

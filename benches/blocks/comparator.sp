* Comparator block testbench
.include {HEADER}
.include {NETLIST}

* Timing and bias
* The sense nodes of tail_dac sit 0.35 V below vdd, 1.45 V at tt.
.param vcm={vdd-0.35}
.param period=32n first=2n
.csparam vcm={vcm}
.csparam vsupply={vdd}
.csparam period={period}
.csparam first={first}

* Supplies
vvss vss 0 0
vdd_cmp vdd_cmp vss {vdd}
vdd_bench vdd_bench vss {vdd}

* Bench inverter
.subckt cmp_bench_inv vdd vss in out
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cmp_bench_inv

* Clock at 31.25 MHz, high for half the period, first rising edge at 2 ns
vclk clk_src vss pulse({vdd} 0 {first} 100p 100p {period/2-100p} {period})
xclk_a vdd_bench vss clk_src clk_mid cmp_bench_inv
xclk_b vdd_bench vss clk_mid clk_b cmp_bench_inv
xclk_c vdd_bench vss clk_b clk cmp_bench_inv
cw_clk clk vss 20f

* Differential input
* trip and over are set from the control block. sign steps the overdrive between
* edges, 4 ns after each, so the filters have 28 ns to settle before the next one.
vtrip trip 0 0
vover over 0 0
vsign sign 0 pwl(0 -1 {first+4n} -1 {first+4.1n} 1 {first+period+4n} 1 {first+period+4.1n} -1)
bsrc_p src_p vss v={vcm} + 0.5*(v(trip) + v(over)*v(sign))
bsrc_n src_n vss v={vcm} - 0.5*(v(trip) + v(over)*v(sign))

* Sense filters as in tail_dac
* 3.5 kohm stands for the replica and reference loads behind each 10 kohm filter.
rload_p src_p load_p 3.5k
rfilter_p load_p inp 10k
cfilter_p inp vss 0.5p
rload_n src_n load_n 3.5k
rfilter_n load_n inn 10k
cfilter_n inn vss 0.5p

* Device under test
xcmp vdd_cmp vss clk inp inn out comparator

* Logic load
cw_out out vss 10f
xload vdd_bench vss out out_load cmp_bench_inv

.control
set num_threads=1
* Every state value lives in the const plot, because each tran opens a plot of its
* own and hides the vectors made in the one before.
setplot const
let failures = 0
let vhalf = vsupply/2
let tread = first + 10e-9

* Bracket the trip point
* These runs read only the settled output, so they step up to 100 ps. The timed runs below step up to 20 ps.
alter vover dc = 0
let low = -60e-3
let high = 60e-3
alter vtrip dc = $&low
set reached = 0
tran 10p $&tread 0 100p
let reading = -1
let last = -1
let reading = v(out)[length(v(out))-1]
let last = time[length(time)-1]
set kept = "$&reading"
set reached = "$&last"
setplot const
if $reached lt tread*0.999
  let failures = failures + 1
  echo "run: transient stopped early"
end
let out_low = $kept
if out_low lt -0.5
  let failures = failures + 1
end
alter vtrip dc = $&high
set reached = 0
tran 10p $&tread 0 100p
let reading = -1
let last = -1
let reading = v(out)[length(v(out))-1]
let last = time[length(time)-1]
set kept = "$&reading"
set reached = "$&last"
setplot const
if $reached lt tread*0.999
  let failures = failures + 1
  echo "run: transient stopped early"
end
let out_high = $kept
if out_high lt -0.5
  let failures = failures + 1
end
if out_low > vhalf
  let failures = failures + 1
  echo "run: reads 1 at -60 mV"
end
if out_high < vhalf
  let failures = failures + 1
  echo "run: reads 0 at +60 mV"
end

* Bisect the trip point, 18 steps to under 1 uV
let step = 0
while step < 18
  let middle = (low + high)/2
  alter vtrip dc = $&middle
  set reached = 0
  tran 10p $&tread 0 100p
  let reading = -1
  let last = -1
  let reading = v(out)[length(v(out))-1]
  let last = time[length(time)-1]
  set kept = "$&reading"
  set reached = "$&last"
  setplot const
  if $reached lt tread*0.999
    let failures = failures + 1
    echo "run: transient stopped early"
  end
  let out_middle = $kept
  if out_middle lt -0.5
    let failures = failures + 1
  end
  if out_middle > vhalf
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let trip_point = (low + high)/2
echo "run: trip point found"

* Decide up on the second edge and down on the third, at 10 mV and at 0.5 mV overdrive
* The 0.5 mV pass must still follow the input from the opposite state, which is
* what a decision left over from the previous cycle would spoil.
* Crossings are found on the vectors rather than with meas, because meas prints its
* result in the form that the runner collects as a figure.
let pass = 0
foreach drive 10e-3 0.5e-3
  alter vtrip dc = $&trip_point
  alter vover dc = $drive
  let tstop = first + 2*period + 14e-9
  let trise = first + period - 1e-9
  let tfall = first + 2*period - 1e-9
  set reached = 0
  tran 10p $&tstop 0 20p
  let last = -1
  let delay_up = -1
  let delay_down = -1
  let last = time[length(time)-1]
  set reached = "$&last"

  * Interpolate the clock crossing after trise
  let hit = (v(clk) gt vhalf) * (time gt trise)
  let t1 = vecmin(time + 1*(1 - hit))
  let t0 = vecmax(time*(time lt t1))
  let s1 = vecmax(v(clk)*(time eq t1)) + vecmin(v(clk)*(time eq t1))
  let s0 = vecmax(v(clk)*(time eq t0)) + vecmin(v(clk)*(time eq t0))
  let clk_up = t0 + (t1 - t0)*(vhalf - s0)/(s1 - s0)

  * Interpolate the rising output after it
  let hit = (v(out) gt vhalf) * (time gt trise)
  let t1 = vecmin(time + 1*(1 - hit))
  let t0 = vecmax(time*(time lt t1))
  let s1 = vecmax(v(out)*(time eq t1)) + vecmin(v(out)*(time eq t1))
  let s0 = vecmax(v(out)*(time eq t0)) + vecmin(v(out)*(time eq t0))
  let delay_up = t0 + (t1 - t0)*(vhalf - s0)/(s1 - s0) - clk_up

  * Interpolate the clock crossing after tfall
  let hit = (v(clk) gt vhalf) * (time gt tfall)
  let t1 = vecmin(time + 1*(1 - hit))
  let t0 = vecmax(time*(time lt t1))
  let s1 = vecmax(v(clk)*(time eq t1)) + vecmin(v(clk)*(time eq t1))
  let s0 = vecmax(v(clk)*(time eq t0)) + vecmin(v(clk)*(time eq t0))
  let clk_down = t0 + (t1 - t0)*(vhalf - s0)/(s1 - s0)

  * Interpolate the falling output after it
  let hit = (v(out) lt vhalf) * (time gt tfall)
  let t1 = vecmin(time + 1*(1 - hit))
  let t0 = vecmax(time*(time lt t1))
  let s1 = vecmax(v(out)*(time eq t1)) + vecmin(v(out)*(time eq t1))
  let s0 = vecmax(v(out)*(time eq t0)) + vecmin(v(out)*(time eq t0))
  let delay_down = t0 + (t1 - t0)*(vhalf - s0)/(s1 - s0) - clk_down

  set kept_up = "$&delay_up"
  set kept_down = "$&delay_down"
  setplot const
  let missed = 0
  if $reached lt tstop*0.999
    let missed = missed + 1
    echo "run: transient stopped early"
  end
  let delay_up = $kept_up
  let delay_down = $kept_down
  if delay_up le 0 or delay_up ge period/2
    let missed = missed + 1
    echo "run: no rising decision within half a period"
  end
  if delay_down le 0 or delay_down ge period/2
    let missed = missed + 1
    echo "run: no falling decision within half a period"
  end
  let slower = delay_up
  if delay_down gt delay_up
    let slower = delay_down
  end
  let pass = pass + 1
  if pass = 1
    let decision = slower
    let decision_missed = missed
  else
    let decision_low_drive = slower
    let low_drive_missed = missed
  end
  echo "run: decisions timed at $drive V"
end

* Kickback at the trip point, peak and what is left one period after the edge
alter vover dc = 0
let tstop = first + period + 1e-9
let tleft = first + period - 0.2e-9
set reached = 0
tran 10p $&tstop 0 20p
let last = -1
let kick_peak = -1
let left = -1
let t1 = 1
let last = time[length(time)-1]
set reached = "$&last"
let kick_p = abs(v(inp) - v(src_p))
let kick_n = abs(v(inn) - v(src_n))
let kick = (kick_p + kick_n + abs(kick_p - kick_n))/2
let kick_peak = vecmax(kick)
let hit = time ge tleft
let t1 = vecmin(time + 1*(1 - hit))
let left = vecmax(kick*(time eq t1))
set kept_peak = "$&kick_peak"
set kept_left = "$&left"
set kept_time = "$&t1"
setplot const
let kick_peak = $kept_peak
let left = $kept_left
let left_time = $kept_time
let kick_missed = 0
if $reached lt tstop*0.999 or left_time gt tstop or left lt 0
  let kick_missed = 1
  echo "run: no kickback reading"
end
echo "run: kickback read"

* Figures
* A positive offset_mv makes the comparator read 1 at a lower V(inp) - V(inn),
* because the model adds it to the margin. Every later run starts from the trip
* point, so a failed search fails them all.
if failures gt 0
  let decision_missed = 1
  let low_drive_missed = 1
  let kick_missed = 1
  echo "offset_mv = failed"
else
  let offset_mv = -trip_point*1e3
  echo "offset_mv = $&offset_mv"
end
if decision_missed gt 0
  echo "decision_ns = failed"
else
  let decision_ns = decision*1e9
  echo "decision_ns = $&decision_ns"
end
if low_drive_missed gt 0
  echo "decision_low_drive_ns = failed"
else
  let decision_low_drive_ns = decision_low_drive*1e9
  echo "decision_low_drive_ns = $&decision_low_drive_ns"
end
if kick_missed gt 0
  echo "kickback_mv = failed"
  echo "kickback_peak_mv = failed"
else
  let kickback_mv = left*1e3
  let kickback_peak_mv = kick_peak*1e3
  echo "kickback_mv = $&kickback_mv"
  echo "kickback_peak_mv = $&kickback_peak_mv"
end
.endc

.end

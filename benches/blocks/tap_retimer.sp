* Tap retimer block testbench
.include {HEADER}
.include {NETLIST}
.include {ROOT}/circuits/serialiser.sp

* launch times of the four words, 0.5 ns after the nominal clk_word rise
.param tcw=2.2n
.param t1={tcw+0.5n}
.param t2={tcw+4.5n}
.param t3={tcw+8.5n}
.param t4={tcw+12.5n}
.param te=50p

* supplies, the retimer and its pre-driver on their own sources
vslice vdd 0 {vdd}
vdut vdd_tap 0 {vdd}
vpre vdd_pre 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* clock through 50 ohm and the slice clock buffer
vckp ckp_src 0 pulse(0 {vdd} 0.35n 50p 50p 350p 800p)
vckn ckn_src 0 pulse({vdd} 0 0.35n 50p 50p 350p 800p)
rckp ckp_src clk_p 50
rckn ckn_src clk_n 50
cckp clk_p 0 100f
cckn clk_n 0 100f
xclock vdd vss clk_p clk_n ck ckb clock_buffer

* words 0x33d, 0x025, 0x3a6 and 0x03f, each through 50 ohm, the last one held
* Bit 0 goes first. The stream holds every three-bit history at even and odd bits, and runs of five.
vw0 w0 0 pwl(0 0 {t1} 0 {t1+te} {vdd} {t2} {vdd} {t2+te} {vdd} {t3} {vdd} {t3+te} 0 {t4} 0 {t4+te} {vdd})
vw1 w1 0 pwl(0 0 {t1} 0 {t1+te} 0 {t2} 0 {t2+te} 0 {t3} 0 {t3+te} {vdd} {t4} {vdd} {t4+te} {vdd})
vw2 w2 0 pwl(0 0 {t1} 0 {t1+te} {vdd} {t2} {vdd} {t2+te} {vdd} {t3} {vdd} {t3+te} {vdd} {t4} {vdd} {t4+te} {vdd})
vw3 w3 0 pwl(0 0 {t1} 0 {t1+te} {vdd} {t2} {vdd} {t2+te} 0 {t3} 0 {t3+te} 0 {t4} 0 {t4+te} {vdd})
vw4 w4 0 pwl(0 0 {t1} 0 {t1+te} {vdd} {t2} {vdd} {t2+te} 0 {t3} 0 {t3+te} 0 {t4} 0 {t4+te} {vdd})
vw5 w5 0 pwl(0 0 {t1} 0 {t1+te} {vdd} {t2} {vdd} {t2+te} {vdd} {t3} {vdd} {t3+te} {vdd} {t4} {vdd} {t4+te} {vdd})
vw6 w6 0 0
vw7 w7 0 pwl(0 0 {t1} 0 {t1+te} 0 {t2} 0 {t2+te} 0 {t3} 0 {t3+te} {vdd} {t4} {vdd} {t4+te} 0)
vw8 w8 0 pwl(0 0 {t1} 0 {t1+te} {vdd} {t2} {vdd} {t2+te} 0 {t3} 0 {t3+te} {vdd} {t4} {vdd} {t4+te} 0)
vw9 w9 0 pwl(0 0 {t1} 0 {t1+te} {vdd} {t2} {vdd} {t2+te} 0 {t3} 0 {t3+te} {vdd} {t4} {vdd} {t4+te} 0)
rw0 w0 data0 50
rw1 w1 data1 50
rw2 w2 data2 50
rw3 w3 data3 50
rw4 w4 data4 50
rw5 w5 data5 50
rw6 w6 data6 50
rw7 w7 data7 50
rw8 w8 data8 50
rw9 w9 data9 50

* serialiser, main mux and main pre-driver as in the slice
xser vdd vss ck ckb data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 d_even d_odd clk_word serialiser
xmux vdd vss en ck ckb d_even d_odd mux_p mux_n mux_2to1
xpre vdd vss en mux_p mux_n gate_np gate_nn gate_pp gate_pn predriver
cgate_np gate_np 0 150f
cgate_nn gate_nn 0 150f
cgate_pp gate_pp 0 150f
cgate_pn gate_pn 0 150f
clword clk_word 0 50f

* retimer under test and its pre-driver, the tap switches taken as 8/27 of the Gm1 gate load
xtap vdd_tap vss en ck ckb d_even d_odd tap_p tap_n ten tap_retimer
xtpre vdd_pre vss ten tap_p tap_n tgate_np tgate_nn tgate_pp tgate_pn tap_predriver
ctgate_np tgate_np 0 45f
ctgate_nn tgate_nn 0 45f
ctgate_pp tgate_pp 0 45f
ctgate_pn tgate_pn 0 45f

* wire estimates of the slice
cwck ck 0 25f
cwckb ckb 0 25f
cweven d_even 0 5f
cwodd d_odd 0 5f
cwmuxp mux_p 0 3f
cwmuxn mux_n 0 3f
cwtapp tap_p 0 3f
cwtapn tap_n 0 3f

* start state of the load counter
* State 001 makes clk_word rise after the third ck edge and loads the words on the 7th,
* 12th, 17th and 22nd edges, as in the serialiser's own testbench.
.ic v(xser.xcount.q0)=0 v(xser.xcount.q0b)={vdd}
.ic v(xser.xcount.q1)=0 v(xser.xcount.q1b)={vdd}
.ic v(xser.xcount.q2)={vdd} v(xser.xcount.q2b)=0

.control
set num_threads=1

* Each measure starts from -1 and writes to /dev/null, because its own result line has
* the form of a figure. A figure that rests on a measure left at -1 prints as failed.

echo "tap_retimer: transient, four words"
save v(ck) v(ckb) v(vdd) v(ten) v(d_even) v(d_odd) v(mux_p) v(mux_n) v(tap_p) v(tap_n) v(clk_word) i(vdut)
save v(xtap.even_in) v(xtap.even_hold) v(xtap.odd_in) v(xtap.odd_master) v(xtap.odd_mb) v(xtap.odd_slave)
tran 1p 22.4n 0 10p
echo "tap_retimer: transient done, measuring"
let half = v(vdd)[0] / 2
let tper = 0.8n
let t_bit = 0.4n
let t_end = time[length(time) - 1]

* find the first ck rise, the words load on the 7th
let tck0 = -1
meas tran tck0 when v(ck)=$&half rise=1 > /dev/null
let t_first = tck0 + 6 * tper + t_bit

* stream of the four words, bit 0 first, and the first bit of the held last word
compose expected values 1 0 1 1 1 1 0 0 1 1 1 0 1 0 0 1 0 0 0 0 0 1 1 0 0 1 0 1 1 1 1 1 1 1 1 1 0 0 0 0 1
let vmux = v(mux_p) - v(mux_n)
let vtap = v(tap_p) - v(tap_n)

* check every bit at its centre, the tap against the previous bit inverted
let main_wrong = 0
let tap_wrong = 0
let samples_lost = 0
let j = 0
while j lt 41
  let t_mid = t_first + t_bit * j + 0.25n
  let s_mux = -10
  let s_tap = -10
  meas tran s_mux find vmux at=$&t_mid > /dev/null
  meas tran s_tap find vtap at=$&t_mid > /dev/null
  if (s_mux eq -10) | (s_tap eq -10)
    let samples_lost = samples_lost + 1
  end
  if (s_mux gt 0.1) ne expected[j]
    let main_wrong = main_wrong + 1
  end
  if abs(s_mux) lt 0.1
    let main_wrong = main_wrong + 1
  end
  if j gt 0
    if (s_tap gt 0.1) ne (1 - expected[j - 1])
      let tap_wrong = tap_wrong + 1
    end
    if abs(s_tap) lt 0.1
      let tap_wrong = tap_wrong + 1
    end
  end
  let j = j + 1
end
echo "tap_retimer: bits checked"

* time the tap crossings against the main crossings where both outputs cross
* A boundary starts an even bit at a ck fall and an odd bit at a ck rise.
let skew_even = 0
let skew_odd = 0
let count_even = 0
let count_odd = 0
let skew_worst = 0
let crossings_lost = 0
let j = 2
while j lt 41
  if (expected[j] ne expected[j - 1]) & (expected[j - 1] ne expected[j - 2])
    let t_search = t_first + t_bit * j - 0.15n
    let t_stop = t_search + 0.4n
    let x_mux = -1
    let x_tap = -1
    meas tran x_mux when vmux=0 cross=1 from=$&t_search to=$&t_stop > /dev/null
    meas tran x_tap when vtap=0 cross=1 from=$&t_search to=$&t_stop > /dev/null
    if (x_mux lt 0) | (x_tap lt 0)
      let crossings_lost = crossings_lost + 1
    end
    let skew = 1e12 * (x_tap - x_mux)
    if abs(skew) gt abs(skew_worst)
      let skew_worst = skew
    end
    if (j - 2 * floor(j / 2)) eq 0
      let skew_even = skew_even + skew
      let count_even = count_even + 1
    else
      let skew_odd = skew_odd + skew
      let count_odd = count_odd + 1
    end
  end
  let j = j + 1
end
let skew_ok = (crossings_lost eq 0) & (count_even gt 0) & (count_odd gt 0)
let skew_even_ps = skew_even / (count_even + (count_even eq 0))
let skew_odd_ps = skew_odd / (count_odd + (count_odd eq 0))
let skew_worst_ps = skew_worst
echo "tap_retimer: $&count_even even and $&count_odd odd boundaries where both outputs cross"

* read the swings over the checked bits
let t_start = t_first + 0.15n
let t_stop = t_first + t_bit * 41
let tap_max = -1
let tap_min = -1
let mux_max = -1
let mux_min = -1
meas tran tap_max max v(tap_p) from=$&t_start to=$&t_stop > /dev/null
meas tran tap_min min v(tap_p) from=$&t_start to=$&t_stop > /dev/null
meas tran mux_max max v(mux_p) from=$&t_start to=$&t_stop > /dev/null
meas tran mux_min min v(mux_p) from=$&t_start to=$&t_stop > /dev/null
let swing_ok = (tap_min gt 0) & (mux_min gt 0)
let tap_swing_mv = 1000 * (tap_max - tap_min)
let mux_swing_mv = 1000 * (mux_max - mux_min)

* Setup margin is the time from a latch node's last change to the ck edge that closes it, and
* hold margin the time from that edge to the first change at the latch's input. The even latch and
* the odd master close on each ck rise, the odd slave on each ck fall. A search runs only where the
* node crosses mid-supply, because a meas that finds nothing prints an error.
let setup = vector(3) * 0 + 1
let hold = vector(3) * 0 + 1
let setups = vector(3) * 0
let holds = vector(3) * 0
let edges_lost = 0
let n = 7
while n lt 27
  let t_guess = tck0 + n * tper - 0.1n
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(ck)=v(ckb) rise=1 td=$&t_guess > /dev/null
  let t_guess = t_guess + t_bit
  meas tran t_fall when v(ck)=v(ckb) fall=1 td=$&t_guess > /dev/null

  * even latch, closed by the rise
  let t_before = t_rise - tper
  let t_after = t_rise + t_bit
  let low = 9
  let high = -9
  meas tran low min v(xtap.even_hold) from=$&t_before to=$&t_rise > /dev/null
  meas tran high max v(xtap.even_hold) from=$&t_before to=$&t_rise > /dev/null
  if (low lt half) & (high gt half)
    let t_last = -1
    meas tran t_last when v(xtap.even_hold)=$&half cross=last from=$&t_before to=$&t_rise > /dev/null
    let margin = t_rise - t_last
    if (t_last lt 0) | (t_rise lt 0)
      let edges_lost = edges_lost + 1
    end
    if margin lt setup[0]
      let setup[0] = margin
    end
    let setups[0] = setups[0] + 1
  end
  let low = 9
  let high = -9
  meas tran low min v(xtap.even_in) from=$&t_rise to=$&t_after > /dev/null
  meas tran high max v(xtap.even_in) from=$&t_rise to=$&t_after > /dev/null
  if (low lt half) & (high gt half)
    let t_next = -1
    meas tran t_next when v(xtap.even_in)=$&half cross=1 from=$&t_rise to=$&t_after > /dev/null
    let margin = t_next - t_rise
    if (t_next lt 0) | (t_rise lt 0)
      let edges_lost = edges_lost + 1
    end
    if margin lt hold[0]
      let hold[0] = margin
    end
    let holds[0] = holds[0] + 1
  end

  * odd master, closed by the rise
  let low = 9
  let high = -9
  meas tran low min v(xtap.odd_master) from=$&t_before to=$&t_rise > /dev/null
  meas tran high max v(xtap.odd_master) from=$&t_before to=$&t_rise > /dev/null
  if (low lt half) & (high gt half)
    let t_last = -1
    meas tran t_last when v(xtap.odd_master)=$&half cross=last from=$&t_before to=$&t_rise > /dev/null
    let margin = t_rise - t_last
    if (t_last lt 0) | (t_rise lt 0)
      let edges_lost = edges_lost + 1
    end
    if margin lt setup[1]
      let setup[1] = margin
    end
    let setups[1] = setups[1] + 1
  end
  let low = 9
  let high = -9
  meas tran low min v(xtap.odd_in) from=$&t_rise to=$&t_after > /dev/null
  meas tran high max v(xtap.odd_in) from=$&t_rise to=$&t_after > /dev/null
  if (low lt half) & (high gt half)
    let t_next = -1
    meas tran t_next when v(xtap.odd_in)=$&half cross=1 from=$&t_rise to=$&t_after > /dev/null
    let margin = t_next - t_rise
    if (t_next lt 0) | (t_rise lt 0)
      let edges_lost = edges_lost + 1
    end
    if margin lt hold[1]
      let hold[1] = margin
    end
    let holds[1] = holds[1] + 1
  end

  * odd slave, closed by the fall
  let t_before = t_fall - tper
  let t_after = t_fall + t_bit
  let low = 9
  let high = -9
  meas tran low min v(xtap.odd_slave) from=$&t_before to=$&t_fall > /dev/null
  meas tran high max v(xtap.odd_slave) from=$&t_before to=$&t_fall > /dev/null
  if (low lt half) & (high gt half)
    let t_last = -1
    meas tran t_last when v(xtap.odd_slave)=$&half cross=last from=$&t_before to=$&t_fall > /dev/null
    let margin = t_fall - t_last
    if (t_last lt 0) | (t_fall lt 0)
      let edges_lost = edges_lost + 1
    end
    if margin lt setup[2]
      let setup[2] = margin
    end
    let setups[2] = setups[2] + 1
  end
  let low = 9
  let high = -9
  meas tran low min v(xtap.odd_mb) from=$&t_fall to=$&t_after > /dev/null
  meas tran high max v(xtap.odd_mb) from=$&t_fall to=$&t_after > /dev/null
  if (low lt half) & (high gt half)
    let t_next = -1
    meas tran t_next when v(xtap.odd_mb)=$&half cross=1 from=$&t_fall to=$&t_after > /dev/null
    let margin = t_next - t_fall
    if (t_next lt 0) | (t_fall lt 0)
      let edges_lost = edges_lost + 1
    end
    if margin lt hold[2]
      let hold[2] = margin
    end
    let holds[2] = holds[2] + 1
  end
  let n = n + 1
end
echo "tap_retimer: latch edges measured"

* Every latch must have both margins measured at least once.
let timing_ok = (edges_lost eq 0) & (vecmin(setups) gt 0) & (vecmin(holds) gt 0)
let setup_even_ps = 1e12 * setup[0]
let setup_master_ps = 1e12 * setup[1]
let setup_slave_ps = 1e12 * setup[2]
let hold_even_ps = 1e12 * hold[0]
let hold_master_ps = 1e12 * hold[1]
let hold_slave_ps = 1e12 * hold[2]
let setup_margin_ps = 1e12 * vecmin(setup)
let hold_margin_ps = 1e12 * vecmin(hold)

* average the retimer's supply current over the checked bits
let idd_avg = 1
meas tran idd_avg avg i(vdut) from=$&t_start to=$&t_stop > /dev/null
let i_retimer_ma = -1000 * idd_avg

* print the figures of the transient
echo "tap_retimer: results"
if (samples_lost eq 0) & (tck0 gt 0) & (t_end ge t_stop)
  echo "main_wrong_bits = $&main_wrong"
  echo "tap_wrong_bits = $&tap_wrong"
else
  echo "main_wrong_bits = failed"
  echo "tap_wrong_bits = failed"
end
foreach figure skew_even_ps skew_odd_ps skew_worst_ps
  let value = $figure
  if skew_ok
    echo "$figure = $&value"
  else
    echo "$figure = failed"
  end
end
foreach figure tap_swing_mv mux_swing_mv
  let value = $figure
  if swing_ok
    echo "$figure = $&value"
  else
    echo "$figure = failed"
  end
end
foreach figure setup_even_ps setup_master_ps setup_slave_ps hold_even_ps hold_master_ps hold_slave_ps setup_margin_ps hold_margin_ps
  let value = $figure
  if timing_ok
    echo "$figure = $&value"
  else
    echo "$figure = failed"
  end
end
if (idd_avg lt 0) & (t_end ge t_stop)
  echo "i_retimer_ma = $&i_retimer_ma"
else
  echo "i_retimer_ma = failed"
end

* check ten with en high, then with en low
* Counts go in shell variables, because each operating point starts a new plot.
echo "tap_retimer: operating points for ten"
set ten_wrong_s = 0
set ops_s = 0
set i_off_s = -1
foreach level 1 0
  if $level eq 0
    alter ven dc = 0
  end
  op
  let wrong = $ten_wrong_s + ((v(ten) gt v(vdd) / 2) ne $level)
  let done = $ops_s + (length(v(ten)) gt 0)
  set ten_wrong_s = "$&wrong"
  set ops_s = "$&done"
  if $level eq 0
    let i_off = -1e6 * i(vdut)
    set i_off_s = "$&i_off"
  end
end
let ten_wrong = $ten_wrong_s
let ops = $ops_s
let i_retimer_off_ua = $i_off_s
if ops eq 2
  echo "ten_wrong = $&ten_wrong"
  echo "i_retimer_off_ua = $&i_retimer_off_ua"
else
  echo "ten_wrong = failed"
  echo "i_retimer_off_ua = failed"
end
.endc
.end

* Serialiser block testbench
.include {HEADER}
.include {NETLIST}
.include {ROOT}/circuits/serialiser.sp

* launch times past the end of the run, so the words stay low until pass 2 rewrites them
* Every later run rewrites the word sources with alter. A reset would expand the netlist
* again, which costs as much CPU as a short run.
.param tcw=100n
.csparam supply={vdd}
.param t1={tcw+0.5n}
.param t2={tcw+4.5n}
.param t3={tcw+8.5n}
.param t4={tcw+12.5n}
.param te=50p

* supplies, clock and spare counters kept apart so that vdut carries only the serialiser
vdut vdd 0 {vdd}
vclk vddc 0 {vdd}
vcnt vddn 0 {vdd}
vss vss 0 0

* clock through 50 ohm and the slice clock buffer
vckp ckp_src 0 pulse(0 {vdd} 0.35n 50p 50p 350p 800p)
vckn ckn_src 0 pulse({vdd} 0 0.35n 50p 50p 350p 800p)
rckp ckp_src clk_p 50
rckn ckn_src clk_n 50
cckp clk_p 0 100f
cckn clk_n 0 100f
xclock vddc vss clk_p clk_n ck ckb clock_buffer

* words 0x000, 0x2b5, 0x14a, 0x0f3, 0x34c, each through 50 ohm
vw0 w0 0 pwl(0 0 {t1} 0 {t1+te} {vdd} {t2} {vdd} {t2+te} 0 {t3} 0 {t3+te} {vdd} {t4} {vdd} {t4+te} 0)
vw1 w1 0 pwl(0 0 {t1} 0 {t1+te} 0 {t2} 0 {t2+te} {vdd} {t3} {vdd} {t3+te} {vdd} {t4} {vdd} {t4+te} 0)
vw2 w2 0 pwl(0 0 {t1} 0 {t1+te} {vdd} {t2} {vdd} {t2+te} 0 {t3} 0 {t3+te} 0 {t4} 0 {t4+te} {vdd})
vw3 w3 0 pwl(0 0 {t1} 0 {t1+te} 0 {t2} 0 {t2+te} {vdd} {t3} {vdd} {t3+te} 0 {t4} 0 {t4+te} {vdd})
vw4 w4 0 pwl(0 0 {t1} 0 {t1+te} {vdd} {t2} {vdd} {t2+te} 0 {t3} 0 {t3+te} {vdd} {t4} {vdd} {t4+te} 0)
vw5 w5 0 pwl(0 0 {t1} 0 {t1+te} {vdd} {t2} {vdd} {t2+te} 0 {t3} 0 {t3+te} {vdd} {t4} {vdd} {t4+te} 0)
vw6 w6 0 pwl(0 0 {t1} 0 {t1+te} 0 {t2} 0 {t2+te} {vdd} {t3} {vdd} {t3+te} {vdd} {t4} {vdd} {t4+te} {vdd})
vw7 w7 0 pwl(0 0 {t1} 0 {t1+te} {vdd} {t2} {vdd} {t2+te} 0 {t3} 0 {t3+te} {vdd} {t4} {vdd} {t4+te} 0)
vw8 w8 0 pwl(0 0 {t1} 0 {t1+te} 0 {t2} 0 {t2+te} {vdd} {t3} {vdd} {t3+te} 0 {t4} 0 {t4+te} {vdd})
vw9 w9 0 pwl(0 0 {t1} 0 {t1+te} {vdd} {t2} {vdd} {t2+te} 0 {t3} 0 {t3+te} 0 {t4} 0 {t4+te} {vdd})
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

* device under test with the mux inputs and the word clock tree as loads
xser vdd vss ck ckb data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 d_even d_odd clk_word serialiser
cleven d_even 0 10f
clodd d_odd 0 10f
clword clk_word 0 50f

* spare counters for the settling check, loaded like the real one
xca vddn vss ck ckb load_a word_a load_counter
xcb vddn vss ck ckb load_b word_b load_counter
xcc vddn vss ck ckb load_c word_c load_counter
cla load_a 0 50f
clb load_b 0 50f
clc load_c 0 50f
cwa word_a 0 50f
cwb word_b 0 50f
cwc word_c 0 50f

* start states of the counters
* The testbench cannot trigger on clk_word, so the counter state (q0 q1 q2)
* is forced at t = 0 while ck is low and the slaves hold it. State 001 makes
* clk_word rise after the third ck edge and loads on the 7th, 12th, 17th and
* 22nd edges. The spare counters start in the three states outside the ring.
.ic v(xser.xcount.q0)=0 v(xser.xcount.q0b)={vdd}
.ic v(xser.xcount.q1)=0 v(xser.xcount.q1b)={vdd}
.ic v(xser.xcount.q2)={vdd} v(xser.xcount.q2b)=0
.ic v(xca.q0)={vdd} v(xca.q0b)=0 v(xca.q1)={vdd} v(xca.q1b)=0 v(xca.q2)={vdd} v(xca.q2b)=0
.ic v(xcb.q0)={vdd} v(xcb.q0b)=0 v(xcb.q1)=0 v(xcb.q1b)={vdd} v(xcb.q2)={vdd} v(xcb.q2b)=0
.ic v(xcc.q0)=0 v(xcc.q0b)={vdd} v(xcc.q1)={vdd} v(xcc.q1b)=0 v(xcc.q2)=0 v(xcc.q2b)={vdd}

* keep only what the measures read
.save v(vdd) v(ck) v(clk_word) v(xser.load) v(d_even) v(d_odd) i(vdut) v(load_a) v(load_b) v(load_c) v(data0)
.save v(xser.q_e1) v(xser.q_o1) v(xser.q_e2) v(xser.q_o2) v(xser.q_e3) v(xser.q_o3) v(xser.q_e4) v(xser.q_o4)

.control
set num_threads=1

* Solve with KLU, which factors this matrix about five times faster than the default
* sparse solver and gives the same figures.
option klu

* Every measure starts from -1 (+1 for the supply current) and writes to /dev/null,
* because its own result line has the form of a figure. A figure that rests on a
* measure left there prints as failed.

* Run until clk_word first rises, launch the words from that edge and resume the same
* run. The word sources are still low at the stop, so nothing else changes there.
echo "serialiser: pass 1, clk_word phase"
let vh = supply
let half = vh / 2
stop when v(clk_word) > $&half
tran 5p 22n 0 20p
let tcw_meas = -1
let tck_first = -1
meas tran tcw_meas when v(clk_word)=$&half rise=1 > /dev/null
meas tran tck_first when v(ck)=$&half rise=1 > /dev/null
if (tcw_meas lt 0) | (tck_first lt 0)
  echo "Error: ck or clk_word did not rise in pass 1, so no word can be launched"
  quit 1
end
set vh_s = "$&vh"
set tck_s = "$&tck_first"

* go on with the words launched 0.5 ns after clk_word, to one period past the last sample
echo "serialiser: pass 2, four words"
let t1 = tcw_meas + 0.5n
let t2 = tcw_meas + 4.5n
let t3 = tcw_meas + 8.5n
let t4 = tcw_meas + 12.5n
let e1 = t1 + 50p
let e2 = t2 + 50p
let e3 = t3 + 50p
let e4 = t4 + 50p
let tend = tck_first + 26 * 0.8n

* rewrite the word sources
alter @vw0[pwl] = [ 0 0 $&t1 0 $&e1 $&vh $&t2 $&vh $&e2 0 $&t3 0 $&e3 $&vh $&t4 $&vh $&e4 0 ]
alter @vw1[pwl] = [ 0 0 $&t1 0 $&e1 0 $&t2 0 $&e2 $&vh $&t3 $&vh $&e3 $&vh $&t4 $&vh $&e4 0 ]
alter @vw2[pwl] = [ 0 0 $&t1 0 $&e1 $&vh $&t2 $&vh $&e2 0 $&t3 0 $&e3 0 $&t4 0 $&e4 $&vh ]
alter @vw3[pwl] = [ 0 0 $&t1 0 $&e1 0 $&t2 0 $&e2 $&vh $&t3 $&vh $&e3 0 $&t4 0 $&e4 $&vh ]
alter @vw4[pwl] = [ 0 0 $&t1 0 $&e1 $&vh $&t2 $&vh $&e2 0 $&t3 0 $&e3 $&vh $&t4 $&vh $&e4 0 ]
alter @vw5[pwl] = [ 0 0 $&t1 0 $&e1 $&vh $&t2 $&vh $&e2 0 $&t3 0 $&e3 $&vh $&t4 $&vh $&e4 0 ]
alter @vw6[pwl] = [ 0 0 $&t1 0 $&e1 0 $&t2 0 $&e2 $&vh $&t3 $&vh $&e3 $&vh $&t4 $&vh $&e4 $&vh ]
alter @vw7[pwl] = [ 0 0 $&t1 0 $&e1 $&vh $&t2 $&vh $&e2 0 $&t3 0 $&e3 $&vh $&t4 $&vh $&e4 0 ]
alter @vw8[pwl] = [ 0 0 $&t1 0 $&e1 0 $&t2 0 $&e2 $&vh $&t3 $&vh $&e3 0 $&t4 0 $&e4 $&vh ]
alter @vw9[pwl] = [ 0 0 $&t1 0 $&e1 $&vh $&t2 $&vh $&e2 0 $&t3 0 $&e3 0 $&t4 0 $&e4 $&vh ]
delete all
stop when time > $&tend
resume
let half = v(vdd)[0] / 2
let tper = 0.8n
let tck0 = -1
let tcw2 = -1
let tcw3 = -1
let tword_high = -1
meas tran tck0 when v(ck)=$&half rise=1 > /dev/null
meas tran tcw2 when v(clk_word)=$&half rise=2 > /dev/null
meas tran tcw3 when v(clk_word)=$&half rise=3 > /dev/null
meas tran tword_high trig v(clk_word) val=$&half rise=2 targ v(clk_word) val=$&half fall=2 > /dev/null
let word_period_ns = 1e9 * (tcw3 - tcw2)
let word_high_ns = 1e9 * tword_high
let period_ok = (tcw2 gt 0) & (tcw3 gt 0)
let high_ok = tword_high gt 0

* count ck edges from the clk_word rise to the edge that ends the load period
let tck_next = -1
let tload_fall = -1
meas tran tck_next when v(ck)=$&half rise=1 td=$&tcw2 > /dev/null
meas tran tload_fall when v(xser.load)=$&half fall=1 td=$&tcw2 > /dev/null
let load_edge_index = floor((tload_fall - tck_next) / tper) + 1
let index_ok = (tcw2 gt 0) & (tck_next gt 0) & (tload_fall gt 0)

* set expected bits of words 0x2b5, 0x14a, 0x0f3 and 0x34c, bit 0 first
compose expect values 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 1 0 0 1 1 1 1 0 0 0 0 1 1 0 0 1 0 1 1

* read back each word at mid-period after its load edge (ck edges 6, 11, 16 and 21 from 0)
let samples_lost = 0
let words_ok = 0
let word = 0
while word lt 4
  let tload = tck0 + (6 + 5 * word) * tper
  let wrong = 0
  let k = 0
  while k lt 5
    let ts = tload + k * tper + tper / 2
    let s_even = -1
    let s_odd = -1
    meas tran s_even find v(d_even) at=$&ts > /dev/null
    meas tran s_odd find v(d_odd) at=$&ts > /dev/null
    let samples_lost = samples_lost + (s_even lt -0.5) + (s_odd lt -0.5)
    if (s_even gt half) ne expect[10 * word + 2 * k]
      let wrong = wrong + 1
    end
    if (s_odd gt half) ne expect[10 * word + 2 * k + 1]
      let wrong = wrong + 1
    end
    let k = k + 1
  end
  echo "serialiser: word $&word has $&wrong wrong bits"
  if wrong eq 0
    let words_ok = words_ok + 1
  end
  let word = word + 1
end
let wrong_words = 4 - words_ok
let words_valid = (tck0 gt 0) & (samples_lost eq 0)

* time clock to output, d_even rises at the 6th edge and falls at the 9th
let ta = tck0 + 6 * tper - 0.1n
let tb = tck0 + 9 * tper - 0.1n
let tcq_rise = -1
let tcq_fall = -1
meas tran tcq_rise trig v(ck) val=$&half td=$&ta rise=1 targ v(d_even) val=$&half td=$&ta rise=1 > /dev/null
meas tran tcq_fall trig v(ck) val=$&half td=$&tb rise=1 targ v(d_even) val=$&half td=$&tb fall=1 > /dev/null
let tcq_ps = 1e12 * tcq_rise
if tcq_fall gt tcq_rise
  let tcq_ps = 1e12 * tcq_fall
end
let tcq_ok = (tck0 gt 0) & (tcq_rise gt 0) & (tcq_fall gt 0)

* time ck to load, rising after the 5th edge
let ta = tck0 + 5 * tper - 0.1n
let tload_rise = -1
meas tran tload_rise trig v(ck) val=$&half td=$&ta rise=1 targ v(xser.load) val=$&half td=$&ta rise=1 > /dev/null
let load_delay_ps = 1e12 * tload_rise
let load_ok = (tck0 gt 0) & (tload_rise gt 0)

* average the supply current over three word periods
let ta = tck0 + 6 * tper
let tb = tck0 + 21 * tper
let iavg = 1
meas tran iavg avg i(vdut) from=$&ta to=$&tb > /dev/null
let idd_ma = -1e3 * iavg
let idd_ok = (tck0 gt 0) & (iavg lt 0) & (time[length(time) - 1] ge tb)

* Sample load on the spare counters 50 ps before each ck edge. A cycle counts as
* settled when load from there on is high once in every five periods, and
* settle_cycles is the number of ck edges before it.
let ncyc = 26
let settle = vector(3)
let settle_lost = vector(3) * 0
let c = 0
while c lt 3
  let seq = vector(ncyc)
  let i = 0
  while i lt ncyc
    let ts = tck0 - 50p + i * tper
    let s_load = -1
    if c eq 0
      meas tran s_load find v(load_a) at=$&ts > /dev/null
    end
    if c eq 1
      meas tran s_load find v(load_b) at=$&ts > /dev/null
    end
    if c eq 2
      meas tran s_load find v(load_c) at=$&ts > /dev/null
    end
    let settle_lost[c] = settle_lost[c] + (s_load lt -0.5)
    let seq[i] = s_load gt half
    let i = i + 1
  end
  let phase = -1
  let i = ncyc - 5
  while i lt ncyc
    if seq[i] eq 1
      let phase = i
    end
    let i = i + 1
  end
  let first = ncyc
  if phase ge 0
    let i = ncyc - 1
    let good = 1
    while i ge 0
      let distance = abs(i - phase)
      let want = (distance - 5 * floor(distance / 5)) eq 0
      if seq[i] ne want
        let good = 0
      end
      if good eq 1
        let first = i
      end
      let i = i - 1
    end
  end
  let settle[c] = first
  let c = c + 1
end
let settle_cycles_111 = settle[0]
let settle_cycles_101 = settle[1]
let settle_cycles_010 = settle[2]

* print the figures of pass 2
let valid = vector(11)
let valid[0] = words_valid
let valid[1] = tcq_ok
let valid[2] = load_ok
let valid[3] = idd_ok
let valid[4] = period_ok
let valid[5] = high_ok
let valid[6] = index_ok
let valid[7] = (tck0 gt 0) & (settle_lost[0] eq 0)
let valid[8] = (tck0 gt 0) & (settle_lost[1] eq 0)
let valid[9] = (tck0 gt 0) & (settle_lost[2] eq 0)
echo "serialiser: results of pass 2"
let k = 0
foreach figure wrong_words tcq_ps load_delay_ps idd_ma word_period_ns word_high_ns load_edge_index settle_cycles_111 settle_cycles_101 settle_cycles_010
  let value = $figure
  if valid[k]
    echo "$figure = $&value"
  else
    echo "$figure = failed"
  end
  let k = k + 1
end

* Bisect for the latest arrival of word 2 that still loads on the first load edge
* (ck edge 1 from 0). Word 1 is set up 10 ps after the start, long before load
* rises, so each run ends 0.5 ns after that edge and reads the ten cell outputs.
* Values are kept in shell variables, because each run starts a new plot.
* The span of 0 to 400 ps puts the first run at the 200 ps of setup that the logic's
* output delay leaves before the load edge, so four runs settle the margin's sign
* exactly and its size to 25 ps.
echo "serialiser: pass 3, setup sweep"
let tload = $tck_s + 0.8n
set tload_s = "$&tload"
set early_s = 400p
set lateok_s = 0
set setup_s = -1
set lost_s = 0
repeat 4
  let early = $early_s
  let lateok = $lateok_s
  let tload = $tload_s
  let vh = $vh_s
  let s = (early + lateok) / 2
  let tend = tload + 0.5n
  let t1 = 10p
  let t2 = tload - s - 25p
  let t3 = tend + 1n
  let t4 = tend + 2n
  let e1 = t1 + 50p
  let e2 = t2 + 50p
  let e3 = t3 + 50p
  let e4 = t4 + 50p
  set s_s = "$&s"

  * rewrite the word sources
  alter @vw0[pwl] = [ 0 0 $&t1 0 $&e1 $&vh $&t2 $&vh $&e2 0 $&t3 0 $&e3 $&vh $&t4 $&vh $&e4 0 ]
  alter @vw1[pwl] = [ 0 0 $&t1 0 $&e1 0 $&t2 0 $&e2 $&vh $&t3 $&vh $&e3 $&vh $&t4 $&vh $&e4 0 ]
  alter @vw2[pwl] = [ 0 0 $&t1 0 $&e1 $&vh $&t2 $&vh $&e2 0 $&t3 0 $&e3 0 $&t4 0 $&e4 $&vh ]
  alter @vw3[pwl] = [ 0 0 $&t1 0 $&e1 0 $&t2 0 $&e2 $&vh $&t3 $&vh $&e3 0 $&t4 0 $&e4 $&vh ]
  alter @vw4[pwl] = [ 0 0 $&t1 0 $&e1 $&vh $&t2 $&vh $&e2 0 $&t3 0 $&e3 $&vh $&t4 $&vh $&e4 0 ]
  alter @vw5[pwl] = [ 0 0 $&t1 0 $&e1 $&vh $&t2 $&vh $&e2 0 $&t3 0 $&e3 $&vh $&t4 $&vh $&e4 0 ]
  alter @vw6[pwl] = [ 0 0 $&t1 0 $&e1 0 $&t2 0 $&e2 $&vh $&t3 $&vh $&e3 $&vh $&t4 $&vh $&e4 $&vh ]
  alter @vw7[pwl] = [ 0 0 $&t1 0 $&e1 $&vh $&t2 $&vh $&e2 0 $&t3 0 $&e3 $&vh $&t4 $&vh $&e4 0 ]
  alter @vw8[pwl] = [ 0 0 $&t1 0 $&e1 0 $&t2 0 $&e2 $&vh $&t3 $&vh $&e3 0 $&t4 0 $&e4 $&vh ]
  alter @vw9[pwl] = [ 0 0 $&t1 0 $&e1 $&vh $&t2 $&vh $&e2 0 $&t3 0 $&e3 0 $&t4 0 $&e4 $&vh ]
  tran 5p $&tend 0 20p
  let lost = $lost_s
  let tload = $tload_s
  let half = v(vdd)[0] / 2
  let tstart = tload - 0.5n
  let ts = tload + 0.4n
  let t_arrive = -1
  meas tran t_arrive when v(data0)=$&half td=$&tstart cross=1 > /dev/null
  let lost = lost + (t_arrive lt 0)
  compose expect values 0 1 0 1 0 0 1 0 1 0
  let q0 = -1
  let q1 = -1
  let q2 = -1
  let q3 = -1
  let q4 = -1
  let q5 = -1
  let q6 = -1
  let q7 = -1
  let q8 = -1
  let q9 = -1
  meas tran q0 find v(d_even) at=$&ts > /dev/null
  meas tran q1 find v(d_odd) at=$&ts > /dev/null
  meas tran q2 find v(xser.q_e1) at=$&ts > /dev/null
  meas tran q3 find v(xser.q_o1) at=$&ts > /dev/null
  meas tran q4 find v(xser.q_e2) at=$&ts > /dev/null
  meas tran q5 find v(xser.q_o2) at=$&ts > /dev/null
  meas tran q6 find v(xser.q_e3) at=$&ts > /dev/null
  meas tran q7 find v(xser.q_o3) at=$&ts > /dev/null
  meas tran q8 find v(xser.q_e4) at=$&ts > /dev/null
  meas tran q9 find v(xser.q_o4) at=$&ts > /dev/null
  let got = vector(10)
  let got[0] = q0 gt half
  let got[1] = q1 gt half
  let got[2] = q2 gt half
  let got[3] = q3 gt half
  let got[4] = q4 gt half
  let got[5] = q5 gt half
  let got[6] = q6 gt half
  let got[7] = q7 gt half
  let got[8] = q8 gt half
  let got[9] = q9 gt half
  let lost = lost + (q0 lt -0.5) + (q1 lt -0.5) + (q2 lt -0.5) + (q3 lt -0.5) + (q4 lt -0.5)
  let lost = lost + (q5 lt -0.5) + (q6 lt -0.5) + (q7 lt -0.5) + (q8 lt -0.5) + (q9 lt -0.5)
  set lost_s = "$&lost"
  let wrong = 10 * mean(abs(got - expect))
  let s_meas = 1e12 * (tload - t_arrive)
  echo "serialiser: arrival $&s_meas ps before the load edge gives $&wrong wrong bits"
  if wrong eq 0
    set early_s = "$s_s"
    set setup_s = "$&s_meas"
  else
    set lateok_s = "$s_s"
  end
end

* print the setup time and its margin, which fail where no arrival in the sweep loaded
let setup_ps = $setup_s
let setup_margin_ps = 200 - setup_ps
let lost = $lost_s
if (lost eq 0) & (setup_ps gt 0)
  echo "setup_ps = $&setup_ps"
  echo "setup_margin_ps = $&setup_margin_ps"
else
  echo "setup_ps = failed"
  echo "setup_margin_ps = failed"
end
.endc

.end

* CMFB window edges
.include {HEADER}
.include {NETLIST}

.param vout_hi=0.95
.param vout_lo=0.85

* supply and controls
vvdd vdd 0 {vdd}
vvss vss 0 0
ven en 0 {vdd}
vclk cmp_clk 0 pulse(0 {vdd} 8n 100p 100p 15.9n 32n)

* common-mode reference through 1 kohm
vref vref_src 0 0.9
rref vref_src vref_cm 1k

* Drive the outputs through 50 ohm each with 400 mV between them, as with data held. The transient common mode leaves the window upward at 20 ns, returns at 150 ns and leaves downward at 280 ns.
vcm vcm_set 0 dc 0.9 pwl(0 0.9 20n 0.9 20.1n {vout_hi} 150n {vout_hi} 150.1n 0.9 280n 0.9 280.1n {vout_lo})
vdm vdm 0 0.4
bhp hold_p 0 v = v(vcm_set) + v(vdm)/2
bhn hold_n 0 v = v(vcm_set) - v(vdm)/2
rhp hold_p txp 50
rhn hold_n txn 50

* block under test, pctrl loaded by the stage's controlled tail gates
xcm vdd vss en txp txn vref_cm cmp_clk pctrl cm_ok cmfb
cpctrl pctrl vss 1p
ccmok cm_ok vss 5f

.control
set num_threads=1

* Sweep the common mode over a bounded range in 2 mV steps, then 50 uV steps around each edge, and take the edges of the flag ahead of the sampling latches.
* Each sweep point near an edge takes about a hundred iterations, so the steps are no finer than the edges need. The coarse sweep places each edge within 1 mV, and 10 uV steps read the same edges within 0.03 mV.
echo "step: common-mode sweep"
dc vcm 0.7 1.1 0.002
let half = v(vdd)[0]/2
let elo = 0
let ehi = 0
meas dc elo when v(xcm.cm_bad)=half fall=1 > /dev/null
meas dc ehi when v(xcm.cm_bad)=half rise=1 from=0.9 > /dev/null
let found = (elo gt 0.7) and (ehi gt 0.9) and (elo lt 0.9) and (ehi lt 1.1)
set edges_found = $&found
if found
  echo "step: fine sweeps"
  let start = elo - 0.0012
  let stop = elo + 0.0012
  dc vcm $&start $&stop 5e-5
  let half = v(vdd)[0]/2
  let edge = 0
  meas dc edge when v(xcm.cm_bad)=half fall=1 > /dev/null
  if edge eq 0
    set edges_found = 0
  end
  let low_mv = 1000*(edge - 0.9)
  set low_edge = $&low_mv
  let start = dc1.ehi - 0.0012
  let stop = dc1.ehi + 0.0012
  dc vcm $&start $&stop 5e-5
  let half = v(vdd)[0]/2
  let edge = 0
  meas dc edge when v(xcm.cm_bad)=half rise=1 > /dev/null
  if edge eq 0
    set edges_found = 0
  end
  let high_mv = 1000*(edge - 0.9)
  set high_edge = $&high_mv
  setplot dc1
end

* Step the common mode 20 mV beyond each edge and back, and check that cm_ok ends each phase right and moves only within 1.5 ns of a rising edge of cmp_clk.
echo "step: sampled flag"
let sampled = 0
let found = $edges_found
if found
  let above = ehi + 0.02
  let below = elo - 0.02
  alterparam vout_hi = $&above
  alterparam vout_lo = $&below
  reset
  * The flag is judged against a 1.5 ns span after each clock edge, so steps of 0.2 ns resolve it.
  tran 20p 410n 0 0.2n
  let half = v(vdd)[0]/2
  let ok_high = 0
  let ok_back = 0
  let ok_low = 0
  meas tran ok_high find v(cm_ok) at=149n > /dev/null
  meas tran ok_back find v(cm_ok) at=279n > /dev/null
  meas tran ok_low find v(cm_ok) at=409n > /dev/null
  let sampled = (ok_high lt half) and (ok_back gt half) and (ok_low lt half)
  let state = v(cm_ok) gt half
  let last = length(state) - 1
  let before = last - 1
  let change = (state[1,$&last] ne state[0,$&before]) and (time[1,$&last] gt 10n)
  let tchange = time[1,$&last]
  let phase = tchange - 8n - 32n*floor((tchange - 8n)/32n)
  * Round the counts, because a mean times a length need not come back as a whole number.
  let moves = floor(mean(change)*length(change) + 0.5)
  let late = floor(mean(change and (phase gt 1.5n))*length(change) + 0.5)
  echo "flag: $&moves moves, $&late away from a rising edge, levels $&ok_high $&ok_back $&ok_low"
  let sampled = sampled and (moves eq 3) and (late eq 0)
end

let found = $edges_found
if found and sampled
  let window_low_mv = $low_edge
  let window_high_mv = $high_edge
  print window_low_mv window_high_mv
else
  echo "window_low_mv = failed"
  echo "window_high_mv = failed"
end
.endc

.end

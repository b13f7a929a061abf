* Common-mode window and settling for the model
.include {HEADER}
.include {NETLIST}
.include {ROOT}/benches/channel.sp

.csparam supply={vdd}

* supplies
vvss vss 0 0
vdd_window vdd_window 0 {vdd}
vdd_dac vdd_dac 0 {vdd}
vdd_drv vdd_drv 0 {vdd}
vdd_bench vdd_bench 0 {vdd}

* bench inverter for real clock edges
.subckt bench_inverter vdd vss in out
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inverter

* controls, en as a DC part and a step
ven en en_step {vdd}
ven_step en_step 0 pwl(0 0 1 0)
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vdac4 dac4 0 0
vdac3 dac3 0 0
vdac2 dac2 0 0
vdac1 dac1 0 0
vdac0 dac0 0 0
vref_src vref_src 0 0.9
rref vref_src vref_cm 1k

* cmp_clk rises at 5 ns
vclock clock_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xclock vdd_bench vss clock_src cmp_clk bench_inverter

* Window: a cmfb whose outputs are held together through 50 ohm at a trial common mode.
* Its pctrl carries the gate load of the stage's controlled PMOS tail, about 0.8 pF.
vtrial trial 0 0.9
rtrial_p trial held_p 50
rtrial_n trial held_n 50
xwindow vdd_window vss en held_p held_n vref_cm cmp_clk window_pctrl window_ok cmfb
cwindow_pctrl window_pctrl 0 0.8p
xwindow_load vdd_bench vss window_ok window_ok_load bench_inverter

* Settling: the driver with static data into the channel
iiref iref_node 0 100u
riref iref_node 0 1meg
ciref iref_node 0 1p
viref iref iref_node 0
vmux_p mux_p_src 0 {vdd}
vmux_n mux_n_src 0 {vdd-0.45}
rmux_p mux_p_src mux_p 820
rmux_n mux_n_src mux_n 820
xdac vdd_dac vss en dac4 dac3 dac2 dac1 dac0 iref vbn rep_sense ref_sense bias_ok tail_dac
xpre vdd_drv vss en mux_p mux_n gate_np gate_nn gate_pp gate_pn predriver
xstage vdd_drv vss en gate_np gate_nn gate_pp gate_pn vbn pctrl trim1 trim0 txp txn vss vss pbias output_stage
xcmfb vdd_drv vss en txp txn vref_cm cmp_clk pctrl cm_ok cmfb
xpad_p vdd_drv vss txp pad_esd
xpad_n vdd_drv vss txn pad_esd
xchannel txp txn rx_p rx_n channel

.control
set num_threads=1
let half = supply/2

* The driver's operating points and its settling run come first, because ngspice starts
* an analysis that follows a transient from the coupled ladder's state at the end of it. Each
* window run follows a reset for the same reason, which also brings en back high.

* search code by bisection, margin rising with the code
let lower = -1
let upper = 32
let probe = 0
while upper - lower > 1
  let probe = floor((lower + upper)/2)
  let weight = 16
  foreach bit 4 3 2 1 0
    let level = supply*floor(probe/weight) - supply*2*floor(probe/(2*weight))
    alter vdac$bit dc = $&level
    let weight = weight/2
  end
  op
  set above = 0
  if v(ref_sense) > v(rep_sense)
    set above = 1
  end
  destroy
  if $above = 1
    let upper = probe
  else
    let lower = probe
  end
end
if upper > 31
  echo "cm_settle_ns = failed"
  quit 1
end
let weight = 16
foreach bit 4 3 2 1 0
  let level = supply*floor(upper/weight) - supply*2*floor(upper/(2*weight))
  alter vdac$bit dc = $&level
  let weight = weight/2
end

* settled far-end common mode, then en stepped at 10 ns
* The run is 1.2 us long because at ss the common mode needs about 650 ns to come within 10 mV.
op
let common = (v(rx_p) + v(rx_n))/2
set settled = "$&common"
destroy
alter ven dc = 0
alter @ven_step[pwl] = [ 0 0 10n 0 10.1n $&supply ]
* Steps stay under the channel's shortest T line (127 ps).
tran 0.2n 1.2u 0 0.1n
let common = (v(rx_p) + v(rx_n))/2
let initial = -1
let final = -1
meas tran initial find common at=9.9n
meas tran final find common at=1199n
let residue = 1000*(final - $settled)
echo "cm_residue_mv = $&residue"

* last entry into 10 mV of the settled common mode
* The figure is the time constant of the single pole that enters the same band at the same time.
let deviation = abs(common - $settled)
let leave = -1
meas tran leave when deviation=0.01 cross=last from=10.05n
let start = abs($settled - initial)
if leave > 0
  let band = 1e9*(leave - 10.05n)
  echo "cm_band_ns = $&band"
  if start > 0.01
    let settle = band/ln(start/0.01)
    echo "cm_settle_ns = $&settle"
  else
    echo "cm_settle_ns = failed"
  end
else
  echo "cm_band_ns = failed"
  echo "cm_settle_ns = failed"
end
destroy

* window edges by bisection, 150 mV either side of vref_cm
foreach side -1 1
  let inside = 0.9
  let outside = 0.9 + 0.15*$side
  let count = 0
  while count < 12
    if count = 0
      let trial = inside
    else
      if count = 1
        let trial = outside
      else
        let trial = (inside + outside)/2
      end
    end
    reset
    alter vtrial dc = $&trial
    tran 10p 8n 0 50p
    let flag = -1
    meas tran flag find v(window_ok) at=7.5n
    set ok = 0
    if flag > half
      set ok = 1
    end
    destroy
    if count = 0
      if $ok = 0
        echo "window_low_mv = failed"
        quit 1
      end
    end
    if count = 1
      if $ok = 1
        echo "window_low_mv = failed"
        quit 1
      end
    end
    if count > 1
      if $ok = 1
        let inside = trial
      else
        let outside = trial
      end
    end
    let count = count + 1
  end
  let edge = 1000*((inside + outside)/2 - 0.9)
  if $side < 0
    echo "window_low_mv = $&edge"
  else
    echo "window_high_mv = $&edge"
  end
end
.endc
.end

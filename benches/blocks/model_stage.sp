* Output stage edges, delay and pin capacitance for the model
.include {HEADER}
.include {NETLIST}

.csparam supply={vdd}

* supplies
vvss vss 0 0
vdd_dac vdd_dac 0 {vdd}
vdd_pre vdd_pre 0 {vdd}
vdd_stage vdd_stage 0 {vdd}
vdd_pad vdd_pad 0 {vdd}

* controls
ven en 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vcmp_clk cmp_clk 0 0
vdac4 dac4 0 0
vdac3 dac3 0 0
vdac2 dac2 0 0
vdac1 dac1 0 0
vdac0 dac0 0 0

* reference current and common-mode reference
iiref iref_node 0 100u
riref iref_node 0 1meg
ciref iref_node 0 1p
viref iref iref_node 0
vref_src vref_src 0 0.9
rref vref_src vref_cm 1k

* data as the mux drives it through its 820 ohm loads, a DC part and a 50 ps step
vmux_p mux_p_src mux_p_step {vdd}
vmux_n mux_n_src mux_n_step {vdd-0.45}
vmux_p_step mux_p_step 0 pwl(0 0 1 0)
vmux_n_step mux_n_step 0 pwl(0 0 1 0)
rmux_p mux_p_src mux_p 820
rmux_n mux_n_src mux_n 820

* blocks
xdac vdd_dac vss en dac4 dac3 dac2 dac1 dac0 iref vbn rep_sense ref_sense bias_ok tail_dac
xpre vdd_pre vss en mux_p mux_n gate_np gate_nn gate_pp gate_pn predriver
xstage vdd_stage vss en gate_np gate_nn gate_pp gate_pn vbn pctrl trim1 trim0 stage_p stage_n vss vss pbias output_stage
vport_p stage_p txp 0
vport_n stage_n txn 0
xcmfb vdd_stage vss en txp txn vref_cm cmp_clk pctrl cm_ok cmfb
xpad_p vdd_pad vss txp pad_esd
xpad_n vdd_pad vss txn pad_esd

* DC load of the channel for the common-mode point, removed once the outputs are held
rload txp txn 100

* output holds, a DC part and a step each, open until the common mode is known
vpin_p txp hold_p 0
vpin_n txn hold_n 0
rhold_p hold_p hold_p_dc 1e12
rhold_n hold_n hold_n_dc 1e12
vhold_p hold_p_dc hold_p_step 0.9
vhold_n hold_n_dc hold_n_step 0.9
vhold_p_step hold_p_step 0 pwl(0 0 1 0)
vhold_n_step hold_n_step 0 pwl(0 0 1 0)

.control
set num_threads=1
* Skip the plain Newton start, because it never converges from zero on this deck and every
* operating point ends in gmin stepping anyway.
option noopiter

* find the search code by bisection, margin rising with the code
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
  echo "dc_code = failed"
  quit 1
end
echo "dc_code = $&upper"
let weight = 16
foreach bit 4 3 2 1 0
  let level = supply*floor(upper/weight) - supply*2*floor(upper/(2*weight))
  alter vdac$bit dc = $&level
  let weight = weight/2
end

* common mode into the DC load, then hold both outputs there
op
let near = (v(txp) + v(txn))/2
set near = "$&near"
destroy
alter vhold_p dc = $near
alter vhold_n dc = $near
alter rhold_p = 1m
alter rhold_n = 1m
alter rload = 1e12

* Gm1 current edges, data 0 to 1 at 200 ps and back at 1.4 ns, 50 ps ramps
let low = supply - 0.45
alter vmux_p dc = $&low
alter vmux_n dc = $&supply
alter @vmux_p_step[pwl] = [ 0 0 200p 0 250p 0.45 1400p 0.45 1450p 0 ]
alter @vmux_n_step[pwl] = [ 0 0 200p 0 250p -0.45 1400p -0.45 1450p 0 ]
* The falling edge ends by 1.7 ns at every corner, so the run stops at 2 ns.
tran 1p 2n 0 5p
let delivered = (i(vport_p) - i(vport_n))/2
let zero_level = 0
let one_level = 0
meas tran zero_level avg delivered from=100p to=190p
meas tran one_level avg delivered from=1.2n to=1.39n
let low_mark = zero_level + 0.1*(one_level - zero_level)
let high_mark = zero_level + 0.9*(one_level - zero_level)
let t10 = -1
let t90 = -1
meas tran t10 when delivered=$&low_mark rise=1 from=200p
meas tran t90 when delivered=$&high_mark rise=1 from=200p
let f90 = -1
let f10 = -1
meas tran f90 when delivered=$&high_mark fall=1 from=1.4n
meas tran f10 when delivered=$&low_mark fall=1 from=1.4n
if t10 > 0
  if t90 > 0
    let edge = 1e12*(t90 - t10)
    echo "edge_rise_ps = $&edge"
  else
    echo "edge_rise_ps = failed"
  end
else
  echo "edge_rise_ps = failed"
end
if f10 > 0
  if f90 > 0
    let edge = 1e12*(f10 - f90)
    echo "edge_fall_ps = $&edge"
  else
    echo "edge_fall_ps = failed"
  end
else
  echo "edge_fall_ps = failed"
end
destroy

* hold data 1 for the rest
alter vmux_p dc = $&supply
alter vmux_n dc = $&low
alter @vmux_p_step[pwl] = [ 0 0 1 0 ]
alter @vmux_n_step[pwl] = [ 0 0 1 0 ]

* Gm2 delay per trim from the txn current after a 20 mV step of txp alone. The txn-leg
* Gm2 gates follow txp, while txn stays still, so neither the charging of txp's own delay
* network and Gm1 tail node nor the common-mode loop (which moves only the txp-side PMOS
* tail with data 1) enters that current.
alter @vhold_p_step[pwl] = [ 0 0 100p 0 110p 0.02 ]
alter @vhold_n_step[pwl] = [ 0 0 1 0 ]
foreach trim 0 1 2 3
  let high_bit = supply*floor($trim/2)
  let low_bit = supply*($trim - 2*floor($trim/2))
  alter vtrim1 dc = $&high_bit
  alter vtrim0 dc = $&low_bit
  * Steps up to 3 ps keep each delay within 1 ps of a run at 1 ps steps.
  tran 1p 1.2n 0 3p
  let cross = i(vport_n)
  let start_level = 0
  let end_level = 0
  meas tran start_level avg cross from=50p to=95p
  meas tran end_level avg cross from=1.1n to=1.2n
  let mark = start_level + 0.632*(end_level - start_level)
  let crossing = -1
  if end_level > start_level
    meas tran crossing when cross=$&mark rise=1 from=110p
  else
    meas tran crossing when cross=$&mark fall=1 from=110p
  end
  if crossing > 0
    let delay = 1e12*(crossing - 105p)
    echo "tau_d_ps_t$trim = $&delay"
  else
    echo "tau_d_ps_t$trim = failed"
  end
  destroy
end
alter vtrim1 dc = 0
alter vtrim0 dc = 0

* pin capacitance, txp ramped 350 mV across the common mode in 100 ps, txn held
* The charge is taken within 300 ps of the ramp because the common-mode loop starts to
* move the PMOS tail after that, and its current would read as capacitance.
alter @vhold_p_step[pwl] = [ 0 -0.175 100p -0.175 200p 0.175 ]
alter @vhold_n_step[pwl] = [ 0 0 1 0 ]
tran 1p 0.4n 0 2p
let pin = -i(vpin_p)
let first = 0
let last = 0
let v_first = 0
let v_last = 0
meas tran first avg pin from=50p to=95p
meas tran last avg pin from=350p to=400p
meas tran v_first avg v(txp) from=50p to=95p
meas tran v_last avg v(txp) from=350p to=400p
let swing = v_last - v_first
let charging = pin - first - (last - first)*(v(txp) - v_first)/swing
let charge = 0
meas tran charge integ charging from=95p to=375p
let capacitance = 1e15*charge/swing
echo "c_out_ff = $&capacitance"
.endc
.end

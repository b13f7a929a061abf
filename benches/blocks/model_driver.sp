* Driver operating points for the model
.include {HEADER}
.include {NETLIST}
.include {ROOT}/benches/channel.sp

.csparam supply={vdd}

* supplies, one per block for the current budget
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

* static data as the mux drives it, vdd high and 0.45 V low behind its 820 ohm loads
vmux_p mux_p_src 0 {vdd}
vmux_n mux_n_src 0 {vdd-0.45}
rmux_p mux_p_src mux_p 820
rmux_n mux_n_src mux_n 820

* blocks
xdac vdd_dac vss en dac4 dac3 dac2 dac1 dac0 iref vbn rep_sense ref_sense bias_ok tail_dac
xpre vdd_pre vss en mux_p mux_n gate_np gate_nn gate_pp gate_pn predriver
* The tap is off here: the model scales this stage's current with the weight and takes the tap from its own deck.
xstage vdd_stage vss en gate_np gate_nn gate_pp gate_pn vbn pctrl trim1 trim0 stage_p stage_n vss vss pbias output_stage
vport_p stage_p txp 0
vport_n stage_n txn 0
xcmfb vdd_stage vss en txp txn vref_cm cmp_clk pctrl cm_ok cmfb
xpad_p vdd_pad vss txp pad_esd
xpad_n vdd_pad vss txn pad_esd
xchannel txp txn rx_p rx_n channel

* output holds, open until a step closes them
vhold_p hold_p 0 0.9
vhold_n hold_n 0 0.9
rhold_p hold_p txp 1e12
rhold_n hold_n txn 1e12

.control
set num_threads=1
* Skip the plain Newton start, because it never converges from zero on this deck and every
* operating point ends in gmin stepping anyway.
option noopiter
echo "vdd_v = $&supply"
let code = 0
set dc_code = -1

* sweep every code with data held at each polarity
while code < 32
  let weight = 16
  foreach bit 4 3 2 1 0
    let level = supply*floor(code/weight) - supply*2*floor(code/(2*weight))
    alter vdac$bit dc = $&level
    let weight = weight/2
  end

  alter vmux_p dc = $&supply
  let low = supply - 0.45
  alter vmux_n dc = $&low
  op
  let margin = 1000*(v(ref_sense) - v(rep_sense))
  let diff = 1000*(v(rx_p) - v(rx_n))
  let common = 500*(v(rx_p) + v(rx_n))
  echo "diff_one_mv_c$&code = $&diff"
  echo "common_one_mv_c$&code = $&common"
  if margin > 0
    if $dc_code < 0
      set dc_code = "$&code"
    end
  end
  destroy

  alter vmux_p dc = $&low
  alter vmux_n dc = $&supply
  op
  let diff = 1000*(v(rx_p) - v(rx_n))
  let common = 500*(v(rx_p) + v(rx_n))
  echo "diff_zero_mv_c$&code = $&diff"
  echo "common_zero_mv_c$&code = $&common"
  destroy
  let code = code + 1
end

* stop here when no code brackets the reference
if $dc_code < 0
  echo "dc_code = failed"
  quit 1
end
echo "dc_code = $dc_code"

* set the search code and data 1
let code = $dc_code
let weight = 16
foreach bit 4 3 2 1 0
  let level = supply*floor(code/weight) - supply*2*floor(code/(2*weight))
  alter vdac$bit dc = $&level
  let weight = weight/2
end
alter vmux_p dc = $&supply
alter vmux_n dc = $&low

* settled point into the channel
op
let near = (v(txp) + v(txn))/2
let i_sum = 1e6*(i(vport_p) - i(vport_n))/2
echo "i_sum_ua = $&i_sum"
let near_mv = 1000*near
echo "near_common_mv = $&near_mv"
set near = "$&near"
let control = v(pctrl)
echo "pctrl_v = $&control"

* block supply currents, the reference current taken out of the DAC's
let current = -1000*i(vdd_stage)
echo "i_stage_ma = $&current"
let current = -1000*i(vdd_pre)
echo "i_predriver_ma = $&current"
let current = -1000*(i(vdd_dac) + i(viref))
echo "i_dac_ma = $&current"

* tail headroom, |Vds| - |Vdsat| of a unit on each tail node
let room = 1000*(v(vdd_stage) - v(xstage.tp1) - {vdsat:xstage:tp1:pbias:vdd})
echo "headroom_tp1_mv = $&room"
let room = 1000*(v(xstage.tn1) - {vdsat:xstage:tn1:vbn:vss})
echo "headroom_tn1_mv = $&room"
let room = 1000*(v(vdd_stage) - v(xstage.tp2) - {vdsat:xstage:tp2:pbias:vdd})
echo "headroom_tp2_mv = $&room"
let room = 1000*(v(xstage.tn2) - {vdsat:xstage:tn2:vbn:vss})
echo "headroom_tn2_mv = $&room"
destroy

* Gm1 alone, outputs held together at the settled common mode
alter vhold_p dc = $near
alter vhold_n dc = $near
alter rhold_p = 1m
alter rhold_n = 1m
op
let current = 1e6*(i(vport_p) - i(vport_n))/2
echo "i_gm1_ua = $&current"
destroy

* Gm2 slope at balance, outputs 10 mV either side of the common mode
let high = $near + 0.01
let low_hold = $near - 0.01
alter vhold_p dc = $&high
alter vhold_n dc = $&low_hold
op
let current = 1e6*(i(vport_p) - i(vport_n))/2
echo "i_spread_up_ua = $&current"
destroy
alter vhold_p dc = $&low_hold
alter vhold_n dc = $&high
op
let current = 1e6*(i(vport_p) - i(vport_n))/2
echo "i_spread_down_ua = $&current"
destroy

* both pairs fully steered, outputs 0.6 V apart, data with and against them
let high = $near + 0.3
let low_hold = $near - 0.3
alter vhold_p dc = $&high
alter vhold_n dc = $&low_hold
op
let current = 1e6*(i(vport_p) - i(vport_n))/2
echo "i_aligned_ua = $&current"
destroy
alter vmux_p dc = $&low
alter vmux_n dc = $&supply
op
let current = 1e6*(i(vport_p) - i(vport_n))/2
echo "i_opposed_ua = $&current"
destroy
.endc
.end

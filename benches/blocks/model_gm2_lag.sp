* Output stage Gm2 lag for the model, driving its pads and the channel
.include {HEADER}
.include {NETLIST}
.include {ROOT}/benches/channel.sp

.csparam supply={vdd}
.param dac_code=0 trim_code=0

* supplies
vvss vss 0 0
vdd_dac vdd_dac 0 {vdd}
vdd_pre vdd_pre 0 {vdd}
vdd_stage vdd_stage 0 {vdd}
vdd_pad vdd_pad 0 {vdd}

* controls
ven en 0 {vdd}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}
vtrim0 trim0 0 {vdd*(trim_code - 2*floor(trim_code/2))}
vcmp_clk cmp_clk 0 0
vdac4 dac4 0 {vdd*floor(dac_code/16)}
vdac3 dac3 0 {vdd*(floor(dac_code/8) - 2*floor(dac_code/16))}
vdac2 dac2 0 {vdd*(floor(dac_code/4) - 2*floor(dac_code/8))}
vdac1 dac1 0 {vdd*(floor(dac_code/2) - 2*floor(dac_code/4))}
vdac0 dac0 0 {vdd*(dac_code - 2*floor(dac_code/2))}

* reference current and common-mode reference
iiref iref_node 0 100u
riref iref_node 0 1meg
ciref iref_node 0 1p
viref iref iref_node 0
vref_src vref_src 0 0.9
rref vref_src vref_cm 1k

* data 1 as the mux drives it through its 820 ohm loads, then a 50 ps step down and back
vmux_p mux_p_src mux_p_step {vdd}
vmux_n mux_n_src mux_n_step {vdd-0.45}
vmux_p_step mux_p_step 0 pwl(0 0 200p 0 250p -0.45 1800p -0.45 1850p 0)
vmux_n_step mux_n_step 0 pwl(0 0 200p 0 250p 0.45 1800p 0.45 1850p 0)
rmux_p mux_p_src mux_p 820
rmux_n mux_n_src mux_n 820

* blocks, pads and channel
xdac vdd_dac vss en dac4 dac3 dac2 dac1 dac0 iref vbn rep_sense ref_sense bias_ok tail_dac
xpre vdd_pre vss en mux_p mux_n gate_np gate_nn gate_pp gate_pn predriver
xstage vdd_stage vss en gate_np gate_nn gate_pp gate_pn vbn pctrl trim1 trim0 txp txn vss vss pbias output_stage
xcmfb vdd_stage vss en txp txn vref_cm cmp_clk pctrl cm_ok cmfb
xpad_p vdd_pad vss txp pad_esd
xpad_n vdd_pad vss txn pad_esd
xch txp txn rx_p rx_n channel

.control
set num_threads=1
* Skip the plain Newton start, because it never converges from zero on this deck and every
* operating point ends in gmin stepping anyway.
option noopiter

* find the search code by bisection, margin rising with the code
* The blocks on vbn load it only through gates, so their supplies stay off until the code is known.
alter vdd_pre dc = 0
alter vdd_stage dc = 0
alter vdd_pad dc = 0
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
alterparam dac_code = $&upper
alter vdd_pre dc = $&supply
alter vdd_stage dc = $&supply
alter vdd_pad dc = $&supply

* delivered currents of both pairs per trim, one edge each way after data held at 1
* benches/characterise.py reads each file and takes the lag of Gm2 behind Gm1 from it.
* A second tran reads the channel's T lines past their delay tables, so each trim's tran
* follows a reset. The reset drops the bisection's alters and the saves, so the code and
* trim are params and the saves follow it.
foreach trim 0 1 2 3
  alterparam trim_code = $trim
  reset
  save {save:xstage:txp:gate_pp:tp1} {save:xstage:txn:gate_pn:tp1}
  save {save:xstage:txp:gate_np:tn1} {save:xstage:txn:gate_nn:tn1}
  save {save:xstage:txp:*:tp2} {save:xstage:txn:*:tp2}
  save {save:xstage:txp:*:tn2} {save:xstage:txn:*:tn2}
  * The record must run to 3.4 ns, because Gm2's current still moves at 2.8 ns and the last
  * edge's level is read at the record's end. The lag is an area, so 20 ps steps serve.
  tran 1p 3.4n 0 20p
  let gm1 = (({id:xstage:txp:gate_pp:tp1} - {id:xstage:txp:gate_np:tn1}) - ({id:xstage:txn:gate_pn:tp1} - {id:xstage:txn:gate_nn:tn1}))/2
  let gm2 = (({id:xstage:txp:*:tp2} - {id:xstage:txp:*:tn2}) - ({id:xstage:txn:*:tp2} - {id:xstage:txn:*:tn2}))/2
  set currents = gm2_lag_t{$trim}.txt
  wrdata $currents gm1 gm2
  destroy
end
.endc
.end

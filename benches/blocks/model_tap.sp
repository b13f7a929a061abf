* Tap path for the model, beside the output stage on the pads and the channel
.include {HEADER}
.include {NETLIST}
.include {ROOT}/benches/channel.sp

.csparam supply={vdd}
.param dac_code=0 weight=0 held=1

* supplies
vvss vss 0 0
vdd_dac vdd_dac 0 {vdd}
vdd_pre vdd_pre 0 {vdd}
vdd_tap_pre vdd_tap_pre 0 {vdd}
vdd_stage vdd_stage 0 {vdd}
vdd_pad vdd_pad 0 {vdd}

* controls
ven en 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtap1 tap1 0 {vdd*floor(weight/2)}
vtap0 tap0 0 {vdd*(weight - 2*floor(weight/2))}
* ten as the retimer makes it, following en
vten ten 0 {vdd}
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
vmux_p_step mux_p_step 0 pwl(0 0 400p 0 450p -0.45 2000p -0.45 2050p 0)
vmux_n_step mux_n_step 0 pwl(0 0 400p 0 450p 0.45 2000p 0.45 2050p 0)
rmux_p mux_p_src mux_p 820
rmux_n mux_n_src mux_n 820

* tap data as the retimer drives it, on the same edges
* With held=1 the bit before is also 1, so tap_p sits low and the tap steers against the main
* pairs. With held=0 it was 0, so tap_p starts high and steps down with mux_p, as in 1010.
vtap_p tap_p_src tap_p_step {vdd-0.45*held}
vtap_n tap_n_src tap_n_step {vdd-0.45*(1-held)}
vtap_p_step tap_p_step 0 pwl(0 0 400p 0 450p {-0.45*(1-held)} 2000p {-0.45*(1-held)} 2050p 0)
vtap_n_step tap_n_step 0 pwl(0 0 400p 0 450p {0.45*(1-held)} 2000p {0.45*(1-held)} 2050p 0)
rtap_p tap_p_src tap_p 820
rtap_n tap_n_src tap_n 820

* blocks, pads and channel
xdac vdd_dac vss en dac4 dac3 dac2 dac1 dac0 iref vbn rep_sense ref_sense bias_ok tail_dac
xpre vdd_pre vss en mux_p mux_n gate_np gate_nn gate_pp gate_pn predriver
xstage vdd_stage vss en gate_np gate_nn gate_pp gate_pn vbn pctrl trim1 trim0 stage_p stage_n tap1 tap0 pbias output_stage
vport_p stage_p txp 0
vport_n stage_n txn 0
xtap_pre vdd_tap_pre vss ten tap_p tap_n tgate_np tgate_nn tgate_pp tgate_pn tap_predriver
xtap vdd_stage vss en tap1 tap0 tgate_np tgate_nn tgate_pp tgate_pn vbn pbias tap_out_p tap_out_n tap_stage
vtap_port_p tap_out_p txp 0
vtap_port_n tap_out_n txn 0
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
alter vdd_tap_pre dc = 0
alter vdd_stage dc = 0
alter vdd_pad dc = 0
let lower = -1
let upper = 32
let probe = 0
while upper - lower > 1
  let probe = floor((lower + upper)/2)
  let place = 16
  foreach bit 4 3 2 1 0
    let level = supply*floor(probe/place) - supply*2*floor(probe/(2*place))
    alter vdac$bit dc = $&level
    let place = place/2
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
alter vdd_tap_pre dc = $&supply
alter vdd_stage dc = $&supply
alter vdd_pad dc = $&supply
let place = 16
foreach bit 4 3 2 1 0
  let level = supply*floor(upper/place) - supply*2*floor(upper/(2*place))
  alter vdac$bit dc = $&level
  let place = place/2
end

* held currents at every weight, data 1 with the bit before it 1
* Operating points only, before any tran, so the channel's coupled lines start clean.
* The deck's own values already hold the data and the bit before it at 1, so only the
* weight's sources change here and no reset is needed.
foreach tap_weight 0 1 2 3
  let tap1_level = supply*floor($tap_weight/2)
  let tap0_level = supply*($tap_weight - 2*floor($tap_weight/2))
  alter vtap1 dc = $&tap1_level
  alter vtap0 dc = $&tap0_level
  op
  let main = 1e6*(i(vport_p) - i(vport_n))/2
  let tap = 1e6*(i(vtap_port_p) - i(vtap_port_n))/2
  let gm1 = 1e6*(({id:xstage:txp:gate_pp:tp1} - {id:xstage:txp:gate_np:tn1}) - ({id:xstage:txn:gate_pn:tp1} - {id:xstage:txn:gate_nn:tn1}))/2
  echo "i_main_ua_w$tap_weight = $&main"
  echo "i_tap_ua_w$tap_weight = $&tap"
  echo "i_gm1_ua_w$tap_weight = $&gm1"
  destroy
end

* delivered currents of Gm1 and the tap over one edge each way, both inputs switching together
* benches/characterise.py reads each file and takes the tap's edge and its delay behind Gm1.
* A second tran reads the channel's T lines past their delay tables, so each tran follows a reset.
foreach tap_weight 1 2 3
  alterparam weight = $tap_weight
  alterparam held = 0
  reset
  save {save:xstage:txp:gate_pp:tp1} {save:xstage:txn:gate_pn:tp1}
  save {save:xstage:txp:gate_np:tn1} {save:xstage:txn:gate_nn:tn1}
  save {save:xtap:txp:tgate_pp:spp} {save:xtap:txn:tgate_pn:spn}
  save {save:xtap:txp:tgate_np:snp} {save:xtap:txn:tgate_nn:snn}
  * Steps of 20 ps move the tap's edge and delay by up to 2 ps, so the cap stays at 10 ps.
  tran 1p 3.6n 0 10p
  let gm1 = (({id:xstage:txp:gate_pp:tp1} - {id:xstage:txp:gate_np:tn1}) - ({id:xstage:txn:gate_pn:tp1} - {id:xstage:txn:gate_nn:tn1}))/2
  let tap = (({id:xtap:txp:tgate_pp:spp} - {id:xtap:txp:tgate_np:snp}) - ({id:xtap:txn:tgate_pn:spn} - {id:xtap:txn:tgate_nn:snn}))/2
  set currents = tap_w{$tap_weight}.txt
  wrdata $currents gm1 tap
  destroy
end
.endc
.end

* Output stage block testbench
.include {HEADER}
.include {NETLIST}
.include {ROOT}/benches/channel.sp

* supplies, the stage on its own source
vslice vdd 0 {vdd}
vstage vdd_stage 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* data, ones held until 0.4 ns, then 8 zeros, 8 ones, 8 zeros, 10101010 and ones
vdata dsrc 0 pwl(0n 1 0.400n 1 0.480n 0 3.600n 0 3.680n 1 6.800n 1 6.880n 0 10.000n 0 10.080n 1
+ 10.400n 1 10.480n 0 10.800n 0 10.880n 1 11.200n 1 11.280n 0 11.600n 0 11.680n 1 12.000n 1 12.080n 0
+ 12.400n 0 12.480n 1 12.800n 1 12.880n 0 13.200n 0 13.280n 1)

* mux outputs, 0.45 V below vdd through the mux's own 0.82 kohm loads
bmux_p mux_src_p 0 v = {vdd} - 0.45*(1 - v(dsrc))
bmux_n mux_src_n 0 v = {vdd} - 0.45*v(dsrc)
rmux_p mux_src_p mux_p 820
rmux_n mux_src_n mux_n 820
cmux_p mux_p 0 3f
cmux_n mux_n 0 3f

* previous bit, the same pattern one UI later
vprev dprev 0 pwl(0n 1 0.800n 1 0.880n 0 4.000n 0 4.080n 1 7.200n 1 7.280n 0 10.400n 0 10.480n 1
+ 10.800n 1 10.880n 0 11.200n 0 11.280n 1 11.600n 1 11.680n 0 12.000n 0 12.080n 1 12.400n 1 12.480n 0
+ 12.800n 0 12.880n 1 13.200n 1 13.280n 0 13.600n 0 13.680n 1)

* tap inputs, the previous bit inverted at the mux's levels and loads
btap_p tap_src_p 0 v = {vdd} - 0.45*v(dprev)
btap_n tap_src_n 0 v = {vdd} - 0.45*(1 - v(dprev))
rtap_p tap_src_p tap_p 820
rtap_n tap_src_n tap_n 820
ctap_p tap_p 0 3f
ctap_n tap_n 0 3f

* pre-driver and the stage under test
xpre vdd vss en mux_p mux_n gate_np gate_nn gate_pp gate_pn predriver
xos vdd_stage vss en gate_np gate_nn gate_pp gate_pn vbn pctrl trim1 trim0 txo_p txo_n tap1 tap0 pbias output_stage
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vout_p txo_p txp 0
vout_n txo_n txn 0

* tap weight, set by the control block
.include {ROOT}/benches/tap.sp
.csparam signoff_tap1={tap1_bit}
.csparam signoff_tap0={tap0_bit}
.csparam vhigh={vdd}
vtap1 tap1 0 {tap1_bit*vdd}
vtap0 tap0 0 {tap0_bit*vdd}

* tap path, the tap stage on its own source
* ten follows en, as the tap retimer gives it.
vtap vdd_tap 0 {vdd}
vten ten 0 {vdd}
xtappre vdd vss ten tap_p tap_n tgate_np tgate_nn tgate_pp tgate_pn tap_predriver
xtap vdd_tap vss en tap1 tap0 tgate_np tgate_nn tgate_pp tgate_pn vbn pbias txp txn tap_stage

* common-mode loop, comparator clock stopped
vref vref_src 0 0.9
rref vref_src vref_cm 1k
vcmp cmp_clk 0 0
xcm vdd vss en txp txn vref_cm cmp_clk pctrl cm_ok cmfb

* tail DAC against the 100 uA reference, the code set from the control block
* The code is rounded before its bits are taken, so a node voltage a hair under a whole code reads right.
.func code_bit(code, place) {floor(floor(code + 0.5)/place) - 2*floor(floor(code + 0.5)/(2*place))}
vcode code 0 0
bdac0 dac0 0 v = {vdd}*code_bit(v(code), 1)
bdac1 dac1 0 v = {vdd}*code_bit(v(code), 2)
bdac2 dac2 0 v = {vdd}*code_bit(v(code), 4)
bdac3 dac3 0 v = {vdd}*code_bit(v(code), 8)
bdac4 dac4 0 v = {vdd}*code_bit(v(code), 16)
iref iref 0 100u
rref_pin iref 0 1meg
xdac vdd vss en dac4 dac3 dac2 dac1 dac0 iref vbn rep_sense ref_sense bias_ok tail_dac

* pads, output wires and the channel
xpad_p vdd vss txp pad_esd
xpad_n vdd vss txn pad_esd
cwire_p txp vss 15f
cwire_n txn vss 15f
xch txp txn rx_p rx_n channel

* output hold for Gm2 x R_T, open until the control block closes it
bhold_p hold_p 0 v = v(hold_cm) + v(hold_dm)/2
bhold_n hold_n 0 v = v(hold_cm) - v(hold_dm)/2
vhold_cm hold_cm 0 0.9
vhold_dm hold_dm 0 0
rhold_p hold_p txp 1e12
rhold_n hold_n txn 1e12

.control
set num_threads=1
* Skip the plain Newton start, because it never converges from zero on this deck and every
* operating point ends in gmin stepping anyway.
option noopiter

* weights from TAP 0 to 3, the sign-off weight first and under the plain names
let signoff_weight = 2*signoff_tap1 + signoff_tap0
let signoff_code = -1
let held_code = -1
let dc_code = -1
let lower = -1
let upper = 32
let probe = 0
let lower_known = 0
let lower_above = 0
let tries = 0
let turn = 0
set margin_upper = 1
set margin_lower = -1
repeat 4
  let weight = signoff_weight + turn - 4*floor((signoff_weight + turn)/4)
  if weight = signoff_weight
    set suffix = ""
  else
    set suffix = "_w$&weight"
  end
  let tap1_level = floor(weight/2)*vhigh
  let tap0_level = (weight - 2*floor(weight/2))*vhigh
  alter vtap1 dc = tap1_level
  alter vtap0 dc = tap0_level

  * find the sign-off weight's code by bisection, margin rising with the code
  if weight = signoff_weight
    let lower = -1
    let upper = 32
    while upper - lower > 1
      let probe = floor((lower + upper)/2)
      alter vcode dc = probe
      op
      let held_code = probe
      let probe_margin = v(ref_sense) - v(rep_sense)
      if v(ref_sense) > v(rep_sense)
        let upper = probe
        set margin_upper = "$&probe_margin"
      else
        let lower = probe
        set margin_lower = "$&probe_margin"
      end
    end
    if lower < 0
      set margin_lower = -1
    end
    if upper > 31
      echo dc_code = failed
      quit 1
    end
    let signoff_code = upper
    let dc_code = upper
  end

  * bracket the other weights' codes, one code a step from the sign-off code
  * The bracket ends with an operating point at the code it keeps, which the held readings use.
  if weight <> signoff_weight
    let upper = signoff_code
    let lower_known = 0
    let dc_code = -1
    let tries = 0
    set margin_lower = -1
    while tries < 32
      let lower_above = 0
      if (upper > 0) & (lower_known = 0)
        alter vcode dc = upper - 1
        op
        let probe_margin = v(ref_sense) - v(rep_sense)
        if v(ref_sense) > v(rep_sense)
          let lower_above = 1
        else
          set margin_lower = "$&probe_margin"
        end
        destroy
      end
      if lower_above = 1
        let upper = upper - 1
      else
        alter vcode dc = upper
        op
        let held_code = upper
        let probe_margin = v(ref_sense) - v(rep_sense)
        if v(ref_sense) > v(rep_sense)
          let dc_code = upper
          set margin_upper = "$&probe_margin"
          break
        end
        set margin_lower = "$&probe_margin"
        destroy
        let upper = upper + 1
        let lower_known = 1
      end
      if upper > 31
        break
      end
      let tries = tries + 1
    end
    if dc_code < 0
      echo dc_code$suffix = failed
      quit 1
    end
  end
  echo dc_code$suffix = $&dc_code

  * held operating point at that code
  if held_code <> dc_code
    alter vcode dc = dc_code
    op
  end
  let vod_mv = 1000*(v(rx_p) - v(rx_n))
  let vcm_mv = 500*(v(rx_p) + v(rx_n))
  let pad_held = v(txp) - v(txn)
  let near_cm = (v(txp) + v(txn))/2
  let tp1_held = v(xos.tp1)
  let tn1_held = v(xos.tn1)
  let i_stage_ma = -1000*i(vstage)
  let i_tap_ma = -1000*i(vtap)
  let headroom_tp1_mv = 1000*(v(vdd_stage) - v(xos.tp1) - {vdsat:xos:tp1:pbias:vdd})
  let headroom_tn1_mv = 1000*(v(xos.tn1) - {vdsat:xos:tn1:vbn:vss})
  let headroom_tp2_mv = 1000*(v(vdd_stage) - v(xos.tp2) - {vdsat:xos:tp2:pbias:vdd})
  let headroom_tn2_mv = 1000*(v(xos.tn2) - {vdsat:xos:tn2:vbn:vss})

  * delivered currents, on side minus off side, PMOS and NMOS averaged
  * Data held at one turns on the PMOS switches on txp and the NMOS switches on txn, in both pairs,
  * and the tap's PMOS switch on txn and NMOS switch on txp.
  * Transistors are named by their nets inside the stage, because the extraction renumbers them.
  let p1_on = {id:xos:txp:gate_pp:tp1}
  let p1_off = {id:xos:txn:gate_pn:tp1}
  let n1_on = {id:xos:txn:gate_nn:tn1}
  let n1_off = {id:xos:txp:gate_np:tn1}
  let p2_on = {id:xos:txp:*:tp2}
  let p2_off = {id:xos:txn:*:tp2}
  let n2_on = {id:xos:txn:*:tn2}
  let n2_off = {id:xos:txp:*:tn2}
  let pt_on = {id:xtap:txn:tgate_pn:spn}
  let pt_off = {id:xtap:txp:tgate_pp:spp}
  let nt_on = {id:xtap:txp:tgate_np:snp}
  let nt_off = {id:xtap:txn:tgate_nn:snn}
  let i_gm1_ua = 1e6*((p1_on - p1_off) + (n1_on - n1_off))/2
  let i_gm2_ua = 1e6*((p2_on - p2_off) + (n2_on - n2_off))/2
  let i_tap_ua = 1e6*((pt_on - pt_off) + (nt_on - nt_off))/2
  let i_gm2_p_off_ua = 1e6*p2_off
  let gm1_tail = {id:xos:tn1:*:vss} + {id:xos:tn1:*:tn1a} + {id:xos:tn1:*:tn1b}
  let gm2_tail = {id:xos:tn2:*:vss} + {id:xos:tn2:*:tn2a} + {id:xos:tn2:*:tn2b}
  let gm1_share_pct = 100*gm1_tail/(gm1_tail + gm2_tail)
  echo vod_mv$suffix = $&vod_mv
  echo vcm_mv$suffix = $&vcm_mv
  echo i_stage_ma$suffix = $&i_stage_ma
  echo i_tap_ma$suffix = $&i_tap_ma
  echo headroom_tp1_mv$suffix = $&headroom_tp1_mv
  echo headroom_tn1_mv$suffix = $&headroom_tn1_mv
  echo headroom_tp2_mv$suffix = $&headroom_tp2_mv
  echo headroom_tn2_mv$suffix = $&headroom_tn2_mv
  echo i_gm1_ua$suffix = $&i_gm1_ua
  echo i_gm2_ua$suffix = $&i_gm2_ua
  echo i_tap_ua$suffix = $&i_tap_ua
  echo i_gm2_p_off_ua$suffix = $&i_gm2_p_off_ua
  echo gm1_share_pct$suffix = $&gm1_share_pct

  * added units that are on, their headroom and switch drop
  * Segment A is on at TAP 1 and 3 and segment B at TAP 2 and 3. An added unit's drain sits one
  * switch drop beyond its tail node.
  let segment_a = weight - 2*floor(weight/2)
  let segment_b = floor(weight/2)
  if segment_a = 1
    let headroom_tp1a_mv = 1000*(v(vdd_stage) - v(xos.tp1a) - {vdsat:xos:tp1a:pbias:vdd})
    let headroom_tn1a_mv = 1000*(v(xos.tn1a) - {vdsat:xos:tn1a:vbn:vss})
    let headroom_tp2a_mv = 1000*(v(vdd_stage) - v(xos.tp2a) - {vdsat:xos:tp2a:pbias:vdd})
    let headroom_tn2a_mv = 1000*(v(xos.tn2a) - {vdsat:xos:tn2a:vbn:vss})
    let headroom_ttpa_mv = 1000*(v(vdd_tap) - v(xtap.ttpa) - {vdsat:xtap:ttpa:pbias:vdd})
    let headroom_ttna_mv = 1000*(v(xtap.ttna) - {vdsat:xtap:ttna:vbn:vss})
    let drop_tp1a_mv = 1000*(v(xos.tp1a) - v(xos.tp1))
    let drop_tn1a_mv = 1000*(v(xos.tn1) - v(xos.tn1a))
    let drop_tp2a_mv = 1000*(v(xos.tp2a) - v(xos.tp2))
    let drop_tn2a_mv = 1000*(v(xos.tn2) - v(xos.tn2a))
    let drop_ttpa_mv = 1000*(v(xtap.ttpa) - v(xtap.ttp))
    let drop_ttna_mv = 1000*(v(xtap.ttn) - v(xtap.ttna))
    echo headroom_tp1a_mv$suffix = $&headroom_tp1a_mv
    echo headroom_tn1a_mv$suffix = $&headroom_tn1a_mv
    echo headroom_tp2a_mv$suffix = $&headroom_tp2a_mv
    echo headroom_tn2a_mv$suffix = $&headroom_tn2a_mv
    echo headroom_ttpa_mv$suffix = $&headroom_ttpa_mv
    echo headroom_ttna_mv$suffix = $&headroom_ttna_mv
    echo drop_tp1a_mv$suffix = $&drop_tp1a_mv
    echo drop_tn1a_mv$suffix = $&drop_tn1a_mv
    echo drop_tp2a_mv$suffix = $&drop_tp2a_mv
    echo drop_tn2a_mv$suffix = $&drop_tn2a_mv
    echo drop_ttpa_mv$suffix = $&drop_ttpa_mv
    echo drop_ttna_mv$suffix = $&drop_ttna_mv
  end
  if segment_b = 1
    let headroom_tp1b_mv = 1000*(v(vdd_stage) - v(xos.tp1b) - {vdsat:xos:tp1b:pbias:vdd})
    let headroom_tn1b_mv = 1000*(v(xos.tn1b) - {vdsat:xos:tn1b:vbn:vss})
    let headroom_tp2b_mv = 1000*(v(vdd_stage) - v(xos.tp2b) - {vdsat:xos:tp2b:pbias:vdd})
    let headroom_tn2b_mv = 1000*(v(xos.tn2b) - {vdsat:xos:tn2b:vbn:vss})
    let headroom_ttpb_mv = 1000*(v(vdd_tap) - v(xtap.ttpb) - {vdsat:xtap:ttpb:pbias:vdd})
    let headroom_ttnb_mv = 1000*(v(xtap.ttnb) - {vdsat:xtap:ttnb:vbn:vss})
    let drop_tp1b_mv = 1000*(v(xos.tp1b) - v(xos.tp1))
    let drop_tn1b_mv = 1000*(v(xos.tn1) - v(xos.tn1b))
    let drop_tp2b_mv = 1000*(v(xos.tp2b) - v(xos.tp2))
    let drop_tn2b_mv = 1000*(v(xos.tn2) - v(xos.tn2b))
    let drop_ttpb_mv = 1000*(v(xtap.ttpb) - v(xtap.ttp))
    let drop_ttnb_mv = 1000*(v(xtap.ttn) - v(xtap.ttnb))
    echo headroom_tp1b_mv$suffix = $&headroom_tp1b_mv
    echo headroom_tn1b_mv$suffix = $&headroom_tn1b_mv
    echo headroom_tp2b_mv$suffix = $&headroom_tp2b_mv
    echo headroom_tn2b_mv$suffix = $&headroom_tn2b_mv
    echo headroom_ttpb_mv$suffix = $&headroom_ttpb_mv
    echo headroom_ttnb_mv$suffix = $&headroom_ttnb_mv
    echo drop_tp1b_mv$suffix = $&drop_tp1b_mv
    echo drop_tn1b_mv$suffix = $&drop_tn1b_mv
    echo drop_tp2b_mv$suffix = $&drop_tp2b_mv
    echo drop_tn2b_mv$suffix = $&drop_tn2b_mv
    echo drop_ttpb_mv$suffix = $&drop_ttpb_mv
    echo drop_ttnb_mv$suffix = $&drop_ttnb_mv
  end

  * tap tail headroom, the worse of the units that are on
  if weight > 0
    let headroom_ttp_mv = 1e6
    let headroom_ttn_mv = 1e6
    if segment_a = 1
      let headroom_ttp_mv = headroom_ttpa_mv
      let headroom_ttn_mv = headroom_ttna_mv
    end
    if segment_b = 1
      if headroom_ttpb_mv < headroom_ttp_mv
        let headroom_ttp_mv = headroom_ttpb_mv
      end
      if headroom_ttnb_mv < headroom_ttn_mv
        let headroom_ttn_mv = headroom_ttnb_mv
      end
    end
    echo headroom_ttp_mv$suffix = $&headroom_ttp_mv
    echo headroom_ttn_mv$suffix = $&headroom_ttn_mv
  end

  * carry the sign-off weight's held values into the later plots
  if weight = signoff_weight
    set p1_on_held = $&p1_on
    set n1_on_held = $&n1_on
    set tp1_held = $&tp1_held
    set tn1_held = $&tn1_held
    set pad_held = $&pad_held
  end
  set near_cm = $&near_cm
  set vod_held = $&vod_mv
  destroy all

  * held VOD at the code beside dc_code that comparator noise can pick
  * A margin within 2.5 mV of zero, five times the model's comparator noise, can read
  * either way, so the sequencer may keep the code on its other side.
  let other_code = -1
  if $margin_upper < 2.5e-3
    let other_code = dc_code + 1
  else
    if $margin_lower > -2.5e-3
      let other_code = dc_code - 1
    end
  end
  if (other_code >= 0) & (other_code <= 31)
    alter vcode dc = other_code
    op
    let vod_other_mv = 1000*(v(rx_p) - v(rx_n))
    set vod_other = $&vod_other_mv
    destroy all
    alter vcode dc = dc_code
    echo code_other$suffix = $&other_code
  else
    set vod_other = $vod_held
    echo code_other$suffix = $&dc_code
  end
  echo vod_other_mv$suffix = $vod_other
  let margin_mv = 1000*$margin_upper
  let margin_below_mv = 1000*$margin_lower
  echo margin_mv$suffix = $&margin_mv
  echo margin_below_mv$suffix = $&margin_below_mv

  * hold both outputs at the common mode, 20 mV either side of balance
  * The stage's own current is read ahead of the pads.
  alter vhold_cm dc = $near_cm
  alter rhold_p = 0.01
  alter rhold_n = 0.01
  let inject_down = 0
  let inject_up = 0
  alter vhold_dm dc = -0.02
  op
  let inject_down = (i(vout_p) - i(vout_n))/2
  destroy
  alter vhold_dm dc = 0.02
  op
  let inject_up = (i(vout_p) - i(vout_n))/2
  destroy
  let gm2_rt = 100*(inject_up - inject_down)/0.04
  echo gm2_rt$suffix = $&gm2_rt
  alter vhold_dm dc = 0
  alter rhold_p = 1e12
  alter rhold_n = 1e12
  destroy all

  let turn = turn + 1
end

* edges at the sign-off weight and its code
let tap1_level = signoff_tap1*vhigh
let tap0_level = signoff_tap0*vhigh
alter vtap1 dc = tap1_level
alter vtap0 dc = tap0_level
alter vcode dc = signoff_code

* edges from held data
save v(txp) v(txn) v(xos.tp1) v(xos.tn1) v(gate_np) v(gate_nn) v(gate_pp) v(gate_pn)
save {save:xos:txp:gate_pp:tp1} {save:xos:txn:gate_pn:tp1}
save {save:xos:txp:gate_np:tn1} {save:xos:txn:gate_nn:tn1}
* The pattern starts at 0.4 ns, since the operating point already holds the ones. Steps up to
* 10 ps keep the peaks within 0.3 % and the excursions within 1 mV of a run at 5 ps steps.
tran 1p 16.4n 0 10p
let pad = v(txp) - v(txn)
let ip1 = {id:xos:txp:gate_pp:tp1}
let ip2 = {id:xos:txn:gate_pn:tp1}
let in1 = {id:xos:txp:gate_np:tn1}
let in2 = {id:xos:txn:gate_nn:tn1}

* Gm1 current peak against the held on current
let peak_p1 = -1
let peak_p2 = -1
let peak_n1 = -1
let peak_n2 = -1
meas tran peak_p1 max ip1 from=0.3n to=16.4n > /dev/null
meas tran peak_p2 max ip2 from=0.3n to=16.4n > /dev/null
meas tran peak_n1 max in1 from=0.3n to=16.4n > /dev/null
meas tran peak_n2 max in2 from=0.3n to=16.4n > /dev/null
let gm1_peak_ratio = peak_p1/$p1_on_held
if peak_p2/$p1_on_held > gm1_peak_ratio
  let gm1_peak_ratio = peak_p2/$p1_on_held
end
if peak_n1/$n1_on_held > gm1_peak_ratio
  let gm1_peak_ratio = peak_n1/$n1_on_held
end
if peak_n2/$n1_on_held > gm1_peak_ratio
  let gm1_peak_ratio = peak_n2/$n1_on_held
end
if (peak_p1 < 0) | (peak_p2 < 0) | (peak_n1 < 0) | (peak_n2 < 0)
  echo gm1_peak_ratio = failed
  else
  echo gm1_peak_ratio = $&gm1_peak_ratio
end

* common-source node excursions from the held level
let tp1_max = -1
let tp1_min = -1
let tn1_max = -1
let tn1_min = -1
meas tran tp1_max max v(xos.tp1) from=0.3n to=16.4n > /dev/null
meas tran tp1_min min v(xos.tp1) from=0.3n to=16.4n > /dev/null
meas tran tn1_max max v(xos.tn1) from=0.3n to=16.4n > /dev/null
meas tran tn1_min min v(xos.tn1) from=0.3n to=16.4n > /dev/null
let tp1_excursion_mv = 1000*(tp1_max - $tp1_held)
if $tp1_held - tp1_min > tp1_max - $tp1_held
  let tp1_excursion_mv = -1000*($tp1_held - tp1_min)
end
let tn1_excursion_mv = 1000*(tn1_max - $tn1_held)
if $tn1_held - tn1_min > tn1_max - $tn1_held
  let tn1_excursion_mv = -1000*($tn1_held - tn1_min)
end
if (tp1_min < 0) | (tn1_min < 0)
  echo tp1_excursion_mv = failed
  echo tn1_excursion_mv = failed
  else
  echo tp1_excursion_mv = $&tp1_excursion_mv
  echo tn1_excursion_mv = $&tn1_excursion_mv
end

* pad peak in the eight bits after each edge that follows eight equal bits
* The value is negative when every peak stays under the held swing.
let low1 = 1
let high2 = -1
let low3 = 1
meas tran low1 min pad from=0.4n to=3.6n > /dev/null
meas tran high2 max pad from=3.6n to=6.8n > /dev/null
meas tran low3 min pad from=6.8n to=10n > /dev/null
let worst = high2
if -low1 > worst
  let worst = -low1
end
if -low3 > worst
  let worst = -low3
end
let pad_overshoot_pct = 100*(worst - $pad_held)/$pad_held
if (low1 > 0) | (high2 < 0) | (low3 > 0)
  echo pad_overshoot_pct = failed
  else
  echo pad_overshoot_pct = $&pad_overshoot_pct
end

.endc
.end

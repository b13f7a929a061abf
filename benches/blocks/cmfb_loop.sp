* CMFB loop gain and start-up
.include {HEADER}
.include {NETLIST}
.include {ROOT}/benches/channel.sp

.param cpctrl=0

* supply and controls
vvdd vdd 0 {vdd}
vvss vss 0 0
* Operating points take en's dc level and the transient starts with en low, so one
* load of the circuit serves the loop gain, the settled level and the start-up.
ven en 0 dc {vdd} pwl(0 0 1n 0 1.1n {vdd})
vt0 trim0 0 0
vt1 trim1 0 0
vclk cmp_clk 0 0

* tail bias, one diode-connected tail unit
ibn vdd vbn 85u
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mux levels through 600 ohm, data held at 1
vmuxp mux_p_src 0 {vdd}
vmuxn mux_n_src 0 {vdd-0.45}
rmuxp mux_p_src mux_p 600
rmuxn mux_n_src mux_n 600

* common-mode reference through 1 kohm
vref vref_src 0 0.9
rref vref_src vref_cm 1k

* blocks under test
xpre vdd vss en mux_p mux_n gate_np gate_nn gate_pp gate_pn predriver
xos vdd vss en gate_np gate_nn gate_pp gate_pn vbn pctrl_in trim1 trim0 txp txn vss vss pbias output_stage
xcm vdd vss en txp txn vref_cm cmp_clk pctrl cm_ok cmfb
ccmok cm_ok vss 5f
* extra pctrl load for a layout margin check, none by default
cpx pctrl vss {cpctrl}

* loop probe at pctrl, voltage in series and current into the stage side
vprobe pctrl_in pctrl dc 0 ac 0
iprobe 0 pctrl_in dc 0 ac 0

* pads, output wires and channel
cwtxp txp vss 15f
cwtxn txn vss 15f
xpadp vdd vss txp pad_esd
xpadn vdd vss txn pad_esd
xch txp txn rx_p rx_n channel

.control
set num_threads=1

* Measure the loop gain by voltage and then current injection and combine the two by Middlebrook's rule, so the load of the stage's pctrl gates stays on the amplifier.
echo "step: loop gain, voltage injection"
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10k 3g
let tv = -v(pctrl)/v(pctrl_in)
echo "step: loop gain, current injection"
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10k 3g
let ti = i(vprobe)/(1 - i(vprobe))
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(tloop)
let tphase = 180/pi*cph(tloop)
let fc = 0
meas ac fc when tmag=1 fall=1 > /dev/null
let tdc = tmag[0]
let ph = 0
meas ac ph find tphase at=$&fc > /dev/null
let phase_margin_deg = 180 + ph
let crossover_mhz = fc/1e6
let loop_dc_db = 20*log10(tdc)
echo "loop dc gain $&loop_dc_db dB"

* Check that no line resonance lifts the loop gain back to 1 above five times the crossover.
let peak = 0
if fc gt 0
  let hf = tmag*(real(frequency) gt 5*fc)
  let peak = vecmax(hf)
  let peak_db = 20*log10(peak)
  echo "loop gain peak above five times the crossover $&peak_db dB"
end
if (fc eq 0) or (tdc lt 1) or (peak ge 1)
  echo "phase_margin_deg = failed"
  echo "crossover_mhz = failed"
else
  print phase_margin_deg crossover_mhz
end

* start-up after en rises at 1 ns, data held
* The amplifier slews pctrl down from vdd through C_C, so the common mode needs some hundreds of ns. The figure is the time constant of the single pole that enters the same 10 mV band at the same time.
echo "step: settled level"
save v(rx_p) v(rx_n) v(pctrl)
op
let vfinal = (v(rx_p) + v(rx_n))/2
set vfinal_s = "$&vfinal"

* Take the settled level from the operating point, so the run needs to last only past the
* band. It reaches the band by 0.5 us at ss_cold.
echo "step: start-up after en"
* Steps stay under the channel's shortest T line (127 ps). Steps of 0.5 ns let the T lines
* pump a 19 mV limit cycle into the common mode that a 0.1 ns bound removes.
tran 50p 0.6u 0 0.1n
let vcmfar = (v(rx_p) + v(rx_n))/2
let vfinal = $vfinal_s
let t_end = time[length(time) - 1]
let vpeak = -1
let tband = 0
meas tran vpeak max vcmfar from=1n to=0.6u > /dev/null
let band = vfinal - 0.01
meas tran tband when vcmfar=$&band rise=1 from=1n > /dev/null
let overshoot_mv = 1000*(vpeak - vfinal)
let final_mv = 1000*vfinal
let band_ns = 1e9*(tband - 1n)
echo "start-up: within 10 mV after $&band_ns ns, overshoot $&overshoot_mv mV, final $&final_mv mV"
if (tband eq 0) or (vpeak lt 0) or (t_end lt 0.599u) or (vfinal lt 0.84) or (vfinal gt 0.96) or (overshoot_mv gt 10)
  echo "cm_settle_ns = failed"
else
  let cm_settle_ns = band_ns/ln(vfinal/0.01)
  print cm_settle_ns
end
.endc

.end

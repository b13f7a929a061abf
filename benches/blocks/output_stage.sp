* output_stage and cmfb block bench
.include corner.spice
.include circuits/output_stage.sp
.include circuits/cmfb.sp
.include circuits/pad_esd.sp
.include circuits/../benches/channel.sp

.param trimcode=0
.param rhold=1e9
.param enlow=0
.param refstep=1
.param datahold=0
.param trimb1={floor(trimcode/2)}
.param trimb0={trimcode-2*trimb1}

* supply and controls
vvdd vdd 0 {vdd}
vvss vss 0 0
ven en 0 dc {vdd} pwl(0 {vdd*(1-enlow)} 1n {vdd*(1-enlow)} 1.1n {vdd})
vt0 trim0 0 {vdd*trimb0}
vt1 trim1 0 {vdd*trimb1}
vclk cmp_clk 0 pulse(0 {vdd} 8n 100p 100p 15.9n 32n)

* DAC stand-in, one diode-connected tail unit
ibn vdd vbn 87.5u
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode reference through 1 kohm, 20 mV step from 14 ns to 24 ns
vref vref_src 0 dc 0.9 pwl(0 0.9 14n 0.9 14.1n {0.9+0.02*refstep} 24n {0.9+0.02*refstep} 24.1n 0.9)
rref vref_src vref_cm 1k

* data, 1 until 32 ns, then PRBS7, two square8 bursts, 32 ones, 32 zeros
vdata dsrc 0 dc 1 pwl(
+ 0n 1 32n 1 32.13n 0 32.8n 0 32.93n 1 33.2n 1 33.33n 0 34.4n 0 34.53n 1 34.8n 1 34.93n 0
+ 35.2n 0 35.33n 1 36n 1 36.13n 0 36.8n 0 36.93n 1 38n 1 38.13n 0 38.4n 0 38.53n 1 38.8n 1
+ 38.93n 0 39.2n 0 39.33n 1 39.6n 1 39.73n 0 40.4n 0 40.53n 1 42.4n 1 42.53n 0 42.8n 0
+ 42.93n 1 43.2n 1 43.33n 0 44.8n 0 44.93n 1 46n 1 46.13n 0 47.2n 0 47.33n 1 47.6n 1
+ 47.73n 0 48.4n 0 48.53n 1 48.8n 1 48.93n 0 49.6n 0 49.73n 1 50.4n 1 50.53n 0 50.8n 0
+ 50.93n 1 51.6n 1 51.73n 0 52n 0 52.13n 1 52.4n 1 52.53n 0 52.8n 0 52.93n 1 53.6n 1
+ 53.73n 0 54n 0 54.13n 1 55.6n 1 55.73n 0 56n 0 56.12n 1 56.8n 1 56.93n 0 58n 0 58.13n 1
+ 58.8n 1 58.93n 0 59.2n 0 59.33n 1 59.6n 1 59.73n 0 60.4n 0 60.52n 1 60.8n 1 60.92n 0
+ 61.2n 0 61.33n 1 62.4n 1 62.52n 0 62.8n 0 62.93n 1 64n 1 64.12n 0 64.8n 0 64.92n 1
+ 65.6n 1 65.72n 0 66.4n 0 66.53n 1 66.8n 1 66.92n 0 67.2n 0 67.33n 1 67.6n 1 67.72n 0
+ 68n 0 68.12n 1 68.4n 1 68.53n 0 68.8n 0 68.92n 1 71.6n 1 71.73n 0 74n 0 74.12n 1 74.4n 1
+ 74.53n 0 76.4n 0 76.52n 1 77.2n 1 77.33n 0 78.8n 0 78.92n 1 79.2n 1 79.32n 0 79.6n 0
+ 79.72n 1 80n 1 80.12n 0 81.2n 0 81.33n 1 86n 1 86.12n 0 89.2n 0 89.33n 1 92.4n 1
+ 92.53n 0 95.6n 0 95.73n 1 108.4n 1 108.5n 0 121.2n 0 121.3n 1 121.6n 1 121.7n 0 122n 0
+ 122.1n 1 122.4n 1 122.5n 0 122.8n 0 122.9n 1 123.2n 1 123.3n 0 123.6n 0 123.7n 1 124n 1
+ 124.1n 0
+ )

* gate drive at the contract levels through 300 ohm, held at data 1 for the start-up run
bpp gpp_src 0 v = 1.1 - 0.75*(datahold + (1 - datahold)*v(dsrc))
bpn gpn_src 0 v = 0.35 + 0.75*(datahold + (1 - datahold)*v(dsrc))
bnp gnp_src 0 v = 1.1 - 0.5*(datahold + (1 - datahold)*v(dsrc))
bnn gnn_src 0 v = 0.6 + 0.5*(datahold + (1 - datahold)*v(dsrc))
vipp gpp_src gpp_r 0
vinp gnp_src gnp_r 0
rpp gpp_r gate_pp 300
rpn gpn_src gate_pn 300
rnp gnp_r gate_np 300
rnn gnn_src gate_nn 300

* blocks under test
xos vdd vss en gate_np gate_nn gate_pp gate_pn vbn pctrl trim1 trim0 txo_p txo_n output_stage
vap txo_p txp 0
van txo_n txn 0
xcm vdd vss en txp txn vref_cm cmp_clk pctrl cm_ok cmfb
ccmok cm_ok vss 5f

* output hold for the DC checks, open during transients
bhp hold_p 0 v = v(vcm_set) + v(vdm)/2
bhn hold_n 0 v = v(vcm_set) - v(vdm)/2
vcmset vcm_set 0 0.9
vdm vdm 0 0
rhp hold_p txp {rhold}
rhn hold_n txn {rhold}

* pads and channel
xpadp vdd vss txp pad_esd
xpadn vdd vss txn pad_esd
xch txp txn rx_p rx_n channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Gm2 at balance, outputs held at the common mode
echo "step: Gm2 x R_T with the outputs held"
alterparam rhold=0.01
reset
dc vdm -0.02 0.02 0.02
let inject = (i(vap) - i(van))/2
let gm2_rt = 100*(inject[2] - inject[0])/0.04
print gm2_rt

* cm_ok window edges from a held common-mode sweep
echo "step: cm_ok window"
dc vcmset 0.75 1.05 0.002
let cm_lo = 0
let cm_hi = 0
meas dc cm_lo when v(xcm.cm_bad)=0.9 fall=1
meas dc cm_hi when v(xcm.cm_bad)=0.9 rise=1
let window_missing = (cm_lo = 0) + (cm_hi = 0)
print window_missing
let cm_window_lo_mv = 1000*(cm_lo - 0.9)
let cm_window_hi_mv = 1000*(cm_hi - 0.9)
print cm_window_lo_mv cm_window_hi_mv

* settled operating point, data 1
echo "step: operating point with the channel"
alterparam rhold=1e9
reset
op
let hr_tail_gm1_n = @m.xos.xtn1.msky130_fd_pr__nfet_01v8[vds] - @m.xos.xtn1.msky130_fd_pr__nfet_01v8[vdsat]
let hr_tail_gm2_n = @m.xos.xtn2.msky130_fd_pr__nfet_01v8[vds] - @m.xos.xtn2.msky130_fd_pr__nfet_01v8[vdsat]
let hr_tail_gm1_p = @m.xos.xtp1.msky130_fd_pr__pfet_01v8[vds] - @m.xos.xtp1.msky130_fd_pr__pfet_01v8[vdsat]
let hr_tail_gm2_p = @m.xos.xtp2.msky130_fd_pr__pfet_01v8[vds] - @m.xos.xtp2.msky130_fd_pr__pfet_01v8[vdsat]
let hr_tail_ctrl_p = @m.xos.xtpc.msky130_fd_pr__pfet_01v8[vds] - @m.xos.xtpc.msky130_fd_pr__pfet_01v8[vdsat]
print hr_tail_gm1_n hr_tail_gm2_n hr_tail_gm1_p hr_tail_gm2_p hr_tail_ctrl_p
let gm1_tail = @m.xos.xtn1.msky130_fd_pr__nfet_01v8[id]
let gm2_tail = @m.xos.xtn2.msky130_fd_pr__nfet_01v8[id]
let gm1_share_pct = 100*gm1_tail/(gm1_tail + gm2_tail)
let tail_ma = 1000*(gm1_tail + gm2_tail)
let vod_dc_mv = 1000*(v(rx_p) - v(rx_n))
let pctrl_v = v(pctrl)
print gm1_share_pct tail_ma vod_dc_mv pctrl_v

* transients, one per trim code
foreach code 0 1 2 3
  echo "step: transient at trim $code"
  alterparam trimcode=$code
  reset
  save v(rx_p) v(rx_n) v(txp) v(txn) v(gate_pp) v(gate_np) v(cm_ok) i(vipp) i(vinp) i(vvdd)
  save @m.xos.xsn2n.msky130_fd_pr__nfet_01v8[id] @m.xos.xsp2p.msky130_fd_pr__pfet_01v8[id]
  tran 2p 125n
  let vdiff = v(rx_p) - v(rx_n)
  let vcmfar = (v(rx_p) + v(rx_n))/2
  let vcmnear = (v(txp) + v(txn))/2
  let idn = @m.xos.xsn2n.msky130_fd_pr__nfet_01v8[id]
  let idp = @m.xos.xsp2p.msky130_fd_pr__pfet_01v8[id]

  * channel delay from the second burst edge
  let tcross = 0
  meas tran tcross when vdiff=0 rise=1 from=89.2n
  let tdly = tcross - 89.2n - 62.5p
  let fromv = 103.6n + tdly
  let tov = 108.0n + tdly

  * settled swing and common mode, bits 20 to 30 of the long runs
  let vod_ones = 0
  let vod_zeros = 0
  let vcm_avg = 0
  meas tran vod_ones avg vdiff from=$&fromv to=$&tov
  meas tran vcm_avg avg vcmfar from=$&fromv to=$&tov
  let fromz = fromv + 12.8n
  let toz = tov + 12.8n
  meas tran vod_zeros avg vdiff from=$&fromz to=$&toz
  let vod_mv = 1000*vod_ones
  let vod_zeros_mv = -1000*vod_zeros
  let vcm_mv = 1000*vcm_avg

  * overshoot after the square8 edges
  let pk1 = 0
  let pk2 = 0
  let pk3 = 0
  let w1 = 86.0n + tdly
  let w2 = 89.2n + tdly
  let w3 = 92.4n + tdly
  let w4 = 95.6n + tdly
  meas tran pk1 min vdiff from=$&w1 to=$&w2
  meas tran pk2 max vdiff from=$&w2 to=$&w3
  meas tran pk3 min vdiff from=$&w3 to=$&w4
  let os1 = (-pk1 - vod_zeros_mv/1000)/(vod_zeros_mv/1000)
  let os2 = (pk2 - vod_ones)/vod_ones
  let os3 = (-pk3 - vod_zeros_mv/1000)/(vod_zeros_mv/1000)
  let overshoot_pct = 100*os2
  if os1 > os2
    let overshoot_pct = 100*os1
  end
  if 100*os3 > overshoot_pct
    let overshoot_pct = 100*os3
  end

  * Gm2 current to 90 % after the Gm1 edge at 89.2 ns
  let tg = 0
  let ilo_n = 0
  let ihi_n = 0
  let ilo_p = 0
  let ihi_p = 0
  meas tran tg when v(gate_np)=0.85 fall=1 from=89.1n
  meas tran ilo_n find idn at=89.1n
  meas tran ihi_n find idn at=92.3n
  meas tran ilo_p find idp at=89.1n
  meas tran ihi_p find idp at=92.3n
  let thr_n = ilo_n + 0.9*(ihi_n - ilo_n)
  let thr_p = ilo_p + 0.9*(ihi_p - ilo_p)
  let t90n = 0
  let t90p = 0
  meas tran t90n when idn=$&thr_n rise=1 from=89.2n
  meas tran t90p when idp=$&thr_p rise=1 from=89.2n
  let gm2n_t90_ps = 1e12*(t90n - tg)
  let gm2p_t90_ps = 1e12*(t90p - tg)

  * gate charge over swing on the txp leg
  let qpp = 0
  let qnp = 0
  let vpp0 = 0
  let vpp1 = 0
  let vnp0 = 0
  let vnp1 = 0
  meas tran qpp integ i(vipp) from=89.1n to=91.0n
  meas tran qnp integ i(vinp) from=89.1n to=91.0n
  meas tran vpp0 find v(gate_pp) at=89.1n
  meas tran vpp1 find v(gate_pp) at=91.0n
  meas tran vnp0 find v(gate_np) at=89.1n
  meas tran vnp1 find v(gate_np) at=91.0n
  let cin_pp_pf = 1e12*qpp/(vpp1 - vpp0)
  let cin_np_pf = 1e12*qnp/(vnp1 - vnp0)
  let cin_pf = cin_pp_pf + cin_np_pf

  * common-mode loop: settling after en, and the 20 mV reference step
  let vcm0 = 0
  let vcm1 = 0
  let vcmpk = 0
  meas tran vcm0 avg vcmnear from=12n to=14n
  meas tran vcm1 avg vcmnear from=22n to=24n
  meas tran vcmpk max vcmnear from=14n to=24n
  let cm_step_os = (vcmpk - vcm1)/(vcm1 - vcm0)
  let cm_step_overshoot_pct = 100*cm_step_os
  if cm_step_os < 0.001
    let cm_step_os = 0.001
  end
  let lnos = ln(cm_step_os)
  let zeta = -lnos/sqrt(pi*pi + lnos*lnos)
  let cm_phase_margin_deg = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))

  * supply current and the sampled flag
  let idd = 0
  let cmok_end = 0
  meas tran idd avg i(vvdd) from=$&fromv to=$&tov
  meas tran cmok_end find v(cm_ok) at=124n
  let idd_ma = -1000*idd

  * count measures that did not run
  let missing = (tcross = 0) + (vod_ones = 0) + (vod_zeros = 0) + (vcm_avg = 0) + (pk1 = 0) + (pk2 = 0) + (pk3 = 0)
  let missing = missing + (tg = 0) + (ihi_n = 0) + (ihi_p = 0) + (t90n = 0) + (t90p = 0) + (qpp = 0) + (qnp = 0)
  let missing = missing + (vpp1 = 0) + (vnp1 = 0) + (vcm1 = 0) + (vcmpk = 0) + (idd = 0) + (cmok_end = 0)

  echo "trim = $code"
  print vod_mv vod_zeros_mv vcm_mv overshoot_pct gm2n_t90_ps gm2p_t90_ps
  print cin_pp_pf cin_np_pf cin_pf cm_step_overshoot_pct cm_phase_margin_deg
  print idd_ma cmok_end tdly missing
  wrdata eye_trim$code vdiff
end

* start-up of the common-mode loop after en rises at 1 ns
echo "step: start-up after en"
alterparam enlow=1
alterparam refstep=0
alterparam datahold=1
alterparam trimcode=0
reset
save v(rx_p) v(rx_n) v(cm_ok)
tran 5p 150n
let vcmfar = (v(rx_p) + v(rx_n))/2
let vfinal = 0
meas tran vfinal avg vcmfar from=130n to=149n
let bandhi = vfinal + 0.01
let bandlo = vfinal - 0.01
let tsh = 0
let tsl = 0
meas tran tsh when vcmfar=$&bandhi cross=last from=1n to=149n
meas tran tsl when vcmfar=$&bandlo cross=last from=1n to=149n
let ts = tsh
if tsl > tsh
  let ts = tsl
end
let cm_settle_ns = 1e9*(ts - 1n)
let cm_settled_mv = 1000*vfinal
let startup_missing = (vfinal = 0) + (ts = 0)
print cm_settle_ns cm_settled_mv startup_missing
.endc

.end

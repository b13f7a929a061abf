* predriver testbench
.include corner.spice
.include circuits/predriver.sp
.include circuits/output_stage.sp
.include circuits/cmfb.sp
.include circuits/pad_esd.sp

* supplies, the load on its own source so idd is the pre-driver alone
vdd vdd 0 {vdd}
vdd_out vdd_out 0 {vdd}
vss vss 0 0

* enable, dropped after the long run of ones to check the off current
ven en_src 0 pwl(0 {vdd} 1030n {vdd} 1030.1n 0)
ren en_src en 1k

* mux outputs through 600 ohm with 100 ps edges
* bits of 400 ps from 1 ns: 0101010101010101 00000000 11111111 00000000 1 00000000 11111111 0 11111111 0101010101 11, then ones
vmux_p mux_p_src 0 pwl(
+ 0.000n {vdd-0.45} 1.400n {vdd-0.45} 1.525n {vdd} 1.800n {vdd}
+ 1.925n {vdd-0.45} 2.200n {vdd-0.45} 2.325n {vdd} 2.600n {vdd}
+ 2.725n {vdd-0.45} 3.000n {vdd-0.45} 3.125n {vdd} 3.400n {vdd}
+ 3.525n {vdd-0.45} 3.800n {vdd-0.45} 3.925n {vdd} 4.200n {vdd}
+ 4.325n {vdd-0.45} 4.600n {vdd-0.45} 4.725n {vdd} 5.000n {vdd}
+ 5.125n {vdd-0.45} 5.400n {vdd-0.45} 5.525n {vdd} 5.800n {vdd}
+ 5.925n {vdd-0.45} 6.200n {vdd-0.45} 6.325n {vdd} 6.600n {vdd}
+ 6.725n {vdd-0.45} 7.000n {vdd-0.45} 7.125n {vdd} 7.400n {vdd}
+ 7.525n {vdd-0.45} 10.600n {vdd-0.45} 10.725n {vdd} 13.800n {vdd}
+ 13.925n {vdd-0.45} 17.000n {vdd-0.45} 17.125n {vdd} 17.400n {vdd}
+ 17.525n {vdd-0.45} 20.600n {vdd-0.45} 20.725n {vdd} 23.800n {vdd}
+ 23.925n {vdd-0.45} 24.200n {vdd-0.45} 24.325n {vdd} 27.400n {vdd}
+ 27.525n {vdd-0.45} 27.800n {vdd-0.45} 27.925n {vdd} 28.200n {vdd}
+ 28.325n {vdd-0.45} 28.600n {vdd-0.45} 28.725n {vdd} 29.000n {vdd}
+ 29.125n {vdd-0.45} 29.400n {vdd-0.45} 29.525n {vdd} 29.800n {vdd}
+ 29.925n {vdd-0.45} 30.200n {vdd-0.45} 30.325n {vdd} 30.600n {vdd}
+ 30.725n {vdd-0.45} 31.000n {vdd-0.45} 31.125n {vdd})
vmux_n mux_n_src 0 pwl(
+ 0.000n {vdd} 1.400n {vdd} 1.525n {vdd-0.45} 1.800n {vdd-0.45}
+ 1.925n {vdd} 2.200n {vdd} 2.325n {vdd-0.45} 2.600n {vdd-0.45}
+ 2.725n {vdd} 3.000n {vdd} 3.125n {vdd-0.45} 3.400n {vdd-0.45}
+ 3.525n {vdd} 3.800n {vdd} 3.925n {vdd-0.45} 4.200n {vdd-0.45}
+ 4.325n {vdd} 4.600n {vdd} 4.725n {vdd-0.45} 5.000n {vdd-0.45}
+ 5.125n {vdd} 5.400n {vdd} 5.525n {vdd-0.45} 5.800n {vdd-0.45}
+ 5.925n {vdd} 6.200n {vdd} 6.325n {vdd-0.45} 6.600n {vdd-0.45}
+ 6.725n {vdd} 7.000n {vdd} 7.125n {vdd-0.45} 7.400n {vdd-0.45}
+ 7.525n {vdd} 10.600n {vdd} 10.725n {vdd-0.45} 13.800n {vdd-0.45}
+ 13.925n {vdd} 17.000n {vdd} 17.125n {vdd-0.45} 17.400n {vdd-0.45}
+ 17.525n {vdd} 20.600n {vdd} 20.725n {vdd-0.45} 23.800n {vdd-0.45}
+ 23.925n {vdd} 24.200n {vdd} 24.325n {vdd-0.45} 27.400n {vdd-0.45}
+ 27.525n {vdd} 27.800n {vdd} 27.925n {vdd-0.45} 28.200n {vdd-0.45}
+ 28.325n {vdd} 28.600n {vdd} 28.725n {vdd-0.45} 29.000n {vdd-0.45}
+ 29.125n {vdd} 29.400n {vdd} 29.525n {vdd-0.45} 29.800n {vdd-0.45}
+ 29.925n {vdd} 30.200n {vdd} 30.325n {vdd-0.45} 30.600n {vdd-0.45}
+ 30.725n {vdd} 31.000n {vdd} 31.125n {vdd-0.45})
rmux_p mux_p_src mux_p 600
rmux_n mux_n_src mux_n 600
cmux_p mux_p 0 10f
cmux_n mux_n 0 10f

* device under test
xdut vdd vss en mux_p mux_n gate_np gate_nn gate_pp gate_pn predriver

* output stage with its bias and common-mode loop
* The DAC stand-in is one tail unit fed with I_tail/40 at code 15.
ibn vdd_out vbn 87.5u
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtrim0 trim0 0 0
vtrim1 trim1 0 0
xout vdd_out vss en gate_np gate_nn gate_pp gate_pn vbn pctrl trim1 trim0 txp txn output_stage
vref vref_src 0 0.9
rref vref_src vref_cm 1k
vclk cmp_clk 0 pulse(0 {vdd} 8n 100p 100p 15.9n 32n)
xcm vdd_out vss en txp txn vref_cm cmp_clk pctrl cm_ok cmfb

* pads, package and the line as 50 ohm per leg
* The line return is an AC ground without DC current, so the common-mode loop still sets the level.
xpad_p vdd_out vss txp pad_esd
xpad_n vdd_out vss txn pad_esd
lpk_p txp ball_p 4n
lpk_n txn ball_n 4n
cball_p ball_p 0 1p
cball_n ball_n 0 1p
rline_p ball_p line_cm 50
rline_n ball_n line_cm 50
cline_cm line_cm 0 100p

.control
set num_threads=1

* bit pattern with a fine time step
echo "step: bit pattern"
tran 1p 32n 0 5p

* bit times
let ui = 0.4n
let t0 = 1n
let t_zeros = t0 + 24*ui
let t_ones = t0 + 32*ui
let t_zeros2 = t0 + 40*ui
let t_iso1 = t0 + 40*ui
let t_iso0 = t0 + 57*ui
let t_a = t_zeros - 10p
let t_b = t_ones - 10p
let t_c = t_zeros2 - 10p
let t_end1 = t_iso1 + 2*ui
let t_end0 = t_iso0 + 2*ui
let t_end = t0 + 66*ui

* supply current over the runs and isolated bits
let idd_avg = 0
meas tran idd_avg avg i(vdd) from=$&t_zeros to=$&t_end
let idd_ma = -idd_avg*1e3
let missing = (idd_avg = 0)
echo idd_ma = $&idd_ma

foreach net gate_np gate_nn gate_pp gate_pn
  echo "step: $net"

* clear the results so a measure that fails cannot keep the last net's value
  let va = 0
  let vb = 0
  let vc = 0
  let t10a = 0
  let t50a = 0
  let t90a = 0
  let vra = 0
  let t10b = 0
  let t50b = 0
  let t90b = 0
  let vrb = 0
  let max1 = 0
  let min1 = 0
  let max0 = 0
  let min0 = 0

* levels at the end of the long runs
  meas tran va find v($net) at=$&t_a
  meas tran vb find v($net) at=$&t_b
  meas tran vc find v($net) at=$&t_c
  let swing = abs(vb - va)

* edge from the zeros level to the ones level
  let v10 = va + 0.1*(vb - va)
  let v50 = va + 0.5*(vb - va)
  let v90 = va + 0.9*(vb - va)
  meas tran t10a when v($net)=$&v10 cross=1 from=$&t_zeros
  meas tran t50a when v($net)=$&v50 cross=1 from=$&t_zeros
  meas tran t90a when v($net)=$&v90 cross=1 from=$&t_zeros
  let t_res = t50a + ui
  meas tran vra find v($net) at=$&t_res
  let edge_a = (t90a - t10a)*1e12
  let res_a = 100*abs(vra - vb)/swing

* edge from the ones level back to the zeros level
  let v10 = vb + 0.1*(vc - vb)
  let v50 = vb + 0.5*(vc - vb)
  let v90 = vb + 0.9*(vc - vb)
  meas tran t10b when v($net)=$&v10 cross=1 from=$&t_ones
  meas tran t50b when v($net)=$&v50 cross=1 from=$&t_ones
  meas tran t90b when v($net)=$&v90 cross=1 from=$&t_ones
  let t_res = t50b + ui
  meas tran vrb find v($net) at=$&t_res
  let edge_b = (t90b - t10b)*1e12
  let res_b = 100*abs(vrb - vc)/swing

* isolated one after zeros and isolated zero after ones
  meas tran max1 max v($net) from=$&t_iso1 to=$&t_end1
  meas tran min1 min v($net) from=$&t_iso1 to=$&t_end1
  meas tran max0 max v($net) from=$&t_iso0 to=$&t_end0
  meas tran min0 min v($net) from=$&t_iso0 to=$&t_end0

* sort by the direction of the net
  if vb > va
    let high_v = vb
    let low_v = va
    let rise_ps = edge_a
    let fall_ps = edge_b
    let iso_high_v = max1
    let iso_low_v = min0
  else
    let high_v = va
    let low_v = vb
    let rise_ps = edge_b
    let fall_ps = edge_a
    let iso_high_v = max0
    let iso_low_v = min1
  end
  let residue_pct = res_a
  if res_b > res_a
    let residue_pct = res_b
  end

  let missing = missing + (va = 0) + (vb = 0) + (vc = 0) + (t10a = 0) + (t50a = 0) + (t90a = 0) + (vra = 0)
  let missing = missing + (t10b = 0) + (t50b = 0) + (t90b = 0) + (vrb = 0)
  let missing = missing + (max1 = 0) + (min1 = 0) + (max0 = 0) + (min0 = 0)

  echo {$net}_low_v = $&low_v
  echo {$net}_high_v = $&high_v
  echo {$net}_rise_ps = $&rise_ps
  echo {$net}_fall_ps = $&fall_ps
  echo {$net}_residue_pct = $&residue_pct
  echo {$net}_iso_low_v = $&iso_low_v
  echo {$net}_iso_high_v = $&iso_high_v
end

* carry the count of failed measures into the next plot
set missed = $&missing

* long run of ones and the off current, coarse step
echo "step: 1 us of ones, then en low"
tran 20p 1200n 0 2n
let t_b = 1n + 32*0.4n - 10p
let t_long = 1026n
let t_off = 1190n
let idd_off = 0
meas tran idd_off find i(vdd) at=$&t_off
let idd_off_ua = -idd_off*1e6
let missing = $missed + (idd_off = 0)
echo idd_off_ua = $&idd_off_ua

foreach net gate_np gate_nn gate_pp gate_pn
  let vb = 0
  let vlong = 0
  meas tran vb find v($net) at=$&t_b
  meas tran vlong find v($net) at=$&t_long
  let missing = missing + (vb = 0) + (vlong = 0)
  let drift_mv = 1e3*(vlong - vb)
  echo {$net}_ones_1us_v = $&vlong
  echo {$net}_ones_drift_mv = $&drift_mv
end
echo missing = $&missing
.endc
.end

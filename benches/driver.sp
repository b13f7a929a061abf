* Drawn output stage and CMFB, output common mode
.include $ROOT/circuits/predriver.sp

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* enable after 20 ns, and the comparator clock stopped
ven en 0 pwl(0 0 20n 0 20.1n {vdd})
vcmp cmp_clk 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0

* data held at one, then at zero from 2 us, as the mux drives it through its 820 ohm loads
vmux_p mux_src_p 0 pwl(0 {vdd} 2u {vdd} 2.0001u {vdd-0.45})
vmux_n mux_src_n 0 pwl(0 {vdd-0.45} 2u {vdd-0.45} 2.0001u {vdd})
rmux_p mux_src_p mux_p 820
rmux_n mux_src_n mux_n 820
xpre vdd vss en mux_p mux_n gate_np gate_nn gate_pp gate_pn predriver

* tail bias, 84 uA into one tail unit, close to the calibrated unit current at tt
iunit vdd vbn 84u
xunit vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode reference through 1 kohm
vref vref_src 0 0.9
rref vref_src vref_cm 1k

* blocks under test, tap off
xos vdd vss en gate_np gate_nn gate_pp gate_pn vbn pctrl trim1 trim0 txp txn vss vss pbias output_stage
xcm vdd vss en txp txn vref_cm cmp_clk pctrl cm_ok cmfb

* far-end load, 100 ohm differential and 1 pF a leg
rload txp txn 100
cload_p txp 0 1p
cload_n txn 0 1p

.control
set num_threads=1
tran 0.5n 4u 0 2n

* output common mode and swing at the end of each data state
let vcm = (v(txp) + v(txn))/2
let vod = v(txp) - v(txn)
meas tran vcm_one avg vcm from=1.9u to=2u
meas tran vcm_zero avg vcm from=3.9u to=4u
meas tran vod_one avg vod from=1.9u to=2u
meas tran vod_zero avg vod from=3.9u to=4u
let vcm_mv = 1000*vcm_one
echo vcm_mv = $&vcm_mv
let vcm_mv = 1000*vcm_zero
echo vcm_mv = $&vcm_mv
let vod_one_mv = 1000*vod_one
let vod_zero_mv = 1000*vod_zero
echo vod_one_mv = $&vod_one_mv
echo vod_zero_mv = $&vod_zero_mv
.endc
.end

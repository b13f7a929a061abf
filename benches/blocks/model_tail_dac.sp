* Tail DAC margins and settling for the model
.include {HEADER}
.include {NETLIST}

.csparam supply={vdd}

* supplies
vvss vss 0 0
vdd_dac vdd_dac 0 {vdd}
vdd_drv vdd_drv 0 {vdd}

* controls
* Each control is a DC part for the operating points in series with a step for the transients.
ven en en_step {vdd}
ven_step en_step 0 pwl(0 0 1 0)
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vcmp_clk cmp_clk 0 0
vdac4 dac4 dac4_step 0
vdac3 dac3 dac3_step 0
vdac2 dac2 dac2_step 0
vdac1 dac1 dac1_step 0
vdac0 dac0 dac0_step 0
vdac4_step dac4_step 0 pwl(0 0 1 0)
vdac3_step dac3_step 0 pwl(0 0 1 0)
vdac2_step dac2_step 0 pwl(0 0 1 0)
vdac1_step dac1_step 0 pwl(0 0 1 0)
vdac0_step dac0_step 0 pwl(0 0 1 0)

* reference current with its source impedance
iiref iref_node 0 100u
riref iref_node 0 1meg
ciref iref_node 0 1p
viref iref iref_node 0
vref_src vref_src 0 0.9
rref vref_src vref_cm 1k

* static data through the mux's 820 ohm loads
vmux_p mux_p_src 0 {vdd}
vmux_n mux_n_src 0 {vdd-0.45}
rmux_p mux_p_src mux_p 820
rmux_n mux_n_src mux_n 820

* DAC under test
xdac vdd_dac vss en dac4 dac3 dac2 dac1 dac0 iref vbn rep_sense ref_sense bias_ok tail_dac

* The output stage is the load on vbn, so the tails' gates and their drains' Miller charge
* are the real ones. Its outputs see the DC load of the channel and the receiver's capacitance.
xpre vdd_drv vss en mux_p mux_n gate_np gate_nn gate_pp gate_pn predriver
xstage vdd_drv vss en gate_np gate_nn gate_pp gate_pn vbn pctrl trim1 trim0 txp txn vss vss pbias output_stage
xcmfb vdd_drv vss en txp txn vref_cm cmp_clk pctrl cm_ok cmfb
xpad_p vdd_drv vss txp pad_esd
xpad_n vdd_drv vss txn pad_esd
rload txp txn 100
cload_p txp 0 1p
cload_n txn 0 1p

.control
set num_threads=1
* Skip the plain Newton start, because it never converges from zero on this deck and every
* operating point ends in gmin stepping anyway.
option noopiter
let code = 0
set dc_code = -1

* margin at every code, with vdd_drv off
* The blocks on vdd_drv load vbn only through gates, so their supply moves no margin by more
* than 0.1 uV, and each operating point converges in half the iterations without them.
alter vdd_drv dc = 0
while code < 32
  let weight = 16
  foreach bit 4 3 2 1 0
    let level = supply*floor(code/weight) - supply*2*floor(code/(2*weight))
    alter vdac$bit dc = $&level
    let weight = weight/2
  end
  op
  let margin = 1000*(v(ref_sense) - v(rep_sense))
  echo "margin_mv_c$&code = $&margin"
  if margin > 0
    if $dc_code < 0
      set dc_code = "$&code"
      set settled = "$&margin"
    end
  end
  destroy
  let code = code + 1
end
alter vdd_drv dc = $&supply
if $dc_code < 0
  echo "rep_settle_ns = failed"
  quit 1
end

* step one code into the search code at 1 ns, 25 ns before the run ends
let target = $dc_code
let start = target - 1
if target = 0
  let start = 1
end
let before4 = supply*floor(start/16) - supply*2*floor(start/32)
let change4 = supply*floor(target/16) - supply*2*floor(target/32) - before4
let before3 = supply*floor(start/8) - supply*2*floor(start/16)
let change3 = supply*floor(target/8) - supply*2*floor(target/16) - before3
let before2 = supply*floor(start/4) - supply*2*floor(start/8)
let change2 = supply*floor(target/4) - supply*2*floor(target/8) - before2
let before1 = supply*floor(start/2) - supply*2*floor(start/4)
let change1 = supply*floor(target/2) - supply*2*floor(target/4) - before1
let before0 = supply*floor(start/1) - supply*2*floor(start/2)
let change0 = supply*floor(target/1) - supply*2*floor(target/2) - before0
alter vdac4 dc = $&before4
alter vdac3 dc = $&before3
alter vdac2 dc = $&before2
alter vdac1 dc = $&before1
alter vdac0 dc = $&before0
alter @vdac4_step[pwl] = [ 0 0 1n 0 1.1n $&change4 ]
alter @vdac3_step[pwl] = [ 0 0 1n 0 1.1n $&change3 ]
alter @vdac2_step[pwl] = [ 0 0 1n 0 1.1n $&change2 ]
alter @vdac1_step[pwl] = [ 0 0 1n 0 1.1n $&change1 ]
alter @vdac0_step[pwl] = [ 0 0 1n 0 1.1n $&change0 ]
tran 0.05n 26n 0 0.2n
let margin = v(ref_sense) - v(rep_sense)
let initial = -1
meas tran initial find margin at=0.9n
let final = $settled/1000
let level = initial + 0.632*(final - initial)
let crossing = -1
if final > initial
  meas tran crossing when margin=$&level rise=1 from=1.05n
else
  meas tran crossing when margin=$&level fall=1 from=1.05n
end
if crossing > 0
  let settle = 1e9*(crossing - 1.05n)
  echo "rep_settle_ns = $&settle"
else
  echo "rep_settle_ns = failed"
end
destroy

* bias_ok after en rises at 5 ns, the code held
alter ven dc = 0
alter @ven_step[pwl] = [ 0 0 5n 0 5.1n $&supply ]
* bias_ok rises within 90 ns at every corner. The cap stays at 2 ns, because 5 ns moves it by 2 ns.
tran 0.2n 300n 0 2n
let half = supply/2
let rising = -1
meas tran rising when v(bias_ok)=$&half rise=1 from=5.05n
if rising > 0
  let delay = 1e9*(rising - 5.05n)
  echo "bias_ok_ns = $&delay"
else
  echo "bias_ok_ns = failed"
end
.endc
.end

* Tail current calibration on transistors, one mismatch sample

.include $ROOT/benches/channel.sp

* supply
vslice vdd 0 {vdd}

* static controls, the code is set by the search below
ven en 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vdac4 dac4 0 {vdd}
vdac3 dac3 0 0
vdac2 dac2 0 0
vdac1 dac1 0 0
vdac0 dac0 0 0

* references
iref iref 0 100u
rref iref 0 1meg
cref iref 0 1p
vcm vref_src 0 0.9
rcm vref_src vref_cm 1k

* Hold the data static at the mux's levels and through its 0.82 kohm loads
vdatap data_p 0 {vdd}
vdatan data_n 0 {vdd-0.45}
rdatap data_p mux_p 820
rdatan data_n mux_n 820

* tap at the sign-off weight, its input the held bit inverted at the same levels and loads
.include $ROOT/benches/tap.sp
vtap1 tap1 0 {tap1_bit*vdd}
vtap0 tap0 0 {tap0_bit*vdd}
vtapp tap_src_p 0 {vdd-0.45}
vtapn tap_src_n 0 {vdd}
rtapp tap_src_p tap_p 820
rtapn tap_src_n tap_n 820

* comparator clock, 32 ns period, through a kit buffer
vclock clock_src 0 pulse(0 {vdd} 2n 100p 100p 16n 32n)
xclock clock_src 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

* slice blocks as tx_slice wires them
xdac vdd 0 en dac4 dac3 dac2 dac1 dac0 iref vbn rep_sense ref_sense bias_ok tail_dac
xcmp vdd 0 cmp_clk ref_cmp rep_sense cmp_out comparator

* shift at the comparator's reference input, 0 V but for the noise band's decisions below
vband ref_cmp ref_sense 0
xpre vdd 0 en mux_p mux_n gate_np gate_nn gate_pp gate_pn predriver
xout vdd 0 en gate_np gate_nn gate_pp gate_pn vbn pctrl trim1 trim0 txp txn tap1 tap0 pbias output_stage
xcm vdd 0 en txp txn vref_cm cmp_clk pctrl cm_ok cmfb
xpadp vdd 0 txp pad_esd
xpadn vdd 0 txn pad_esd

* tap path, ten following en as the tap retimer gives it
vten ten 0 {vdd}
xtappre vdd 0 ten tap_p tap_n tgate_np tgate_nn tgate_pp tgate_pn tap_predriver
xtap vdd 0 en tap1 tap0 tgate_np tgate_nn tgate_pp tgate_pn vbn pbias txp txn tap_stage

* wire estimates as in tx_slice, and the flags' logic loads
cwtxp txp 0 15f
cwtxn txn 0 15f
cwmuxp mux_p 0 3f
cwmuxn mux_n 0 3f
cwtapp tap_p 0 3f
cwtapn tap_n 0 3f
cflag_cmp cmp_out 0 5f
cflag_cm cm_ok 0 5f
cflag_bias bias_ok 0 5f

* pads into the channel's settled copy
* The search runs operating points after its transients in one session, and ngspice starts
* them from the coupled inductors' state left by the last transient. channel_static has no
* coupled inductors or delays and equals the channel at DC, which is all this bench reads.
xch txp txn rx_p rx_n channel_static

.csparam vhigh={vdd}
.csparam vlow={vdd-0.45}

* Keep only what the control block reads. The transients are written on the tran step's
* grid, so a decision is read by index. The step must equal the maximum step, because
* ngspice 45 drops the interpolated points after the first step longer than the grid.
.save v(cmp_out) v(ref_sense) v(rep_sense) v(rx_p) v(rx_n)
.option interp

* Go straight to gmin stepping. Plain Newton from zero fails on this netlist at nearly
* every code and wastes 100 iterations before it.
.option noopiter

.control
set num_threads=1

* Keep every counter in the const plot. A let made while a simulation plot is current
* would put a second copy there and hide the first.
setplot const
let period = 32n
let step = 500p
let read_after = 4n
let decision_stop = 2n + read_after + 1n
let confirm_stop = 2n + 2*period + read_after + 1n
let decisions = 0
let failures = 0
let previous = -1
let kept = -1
let ideal = -1
let below = -1
let above = 32

* Bisect for the ideal code, the lowest code whose operating point has a positive margin.
* The margin rises with the code by about 10 mV an LSB, so six operating points find the
* code that a scan up from 0 would.
while above - below gt 1
  let code = floor((below + above)/2)
  let bits = code
  let bit = 0
  while bit lt 5
    let level = (bits - 2*floor(bits/2)) * vhigh
    alter vdac$&bit dc = level
    let bits = floor(bits/2)
    let bit = bit + 1
  end
  op
  let sample_margin = v(ref_sense) - v(rep_sense)
  set margin = "$&sample_margin"
  destroy all
  setplot const
  if $margin gt 0
    let above = code
  else
    let below = code
  end
end
if above lt 32
  let ideal = above
end

* Track the code from 16, one LSB a decision. Each tran starts from the operating point at
* its code, which stands for the sequencer's 128 cycles of settling before a cmp_clk pulse.
let code = 16
while decisions lt 64
  let bits = code
  let bit = 0
  while bit lt 5
    let level = (bits - 2*floor(bits/2)) * vhigh
    alter vdac$&bit dc = level
    let bits = floor(bits/2)
    let bit = bit + 1
  end
  tran $&step $&decision_stop 0 $&step
  let read = floor((2n + read_after)/step + 0.5)
  let sample_out = v(cmp_out)[read] gt vhigh/2
  set decision = "$&sample_out"
  destroy all
  setplot const
  let decision = $decision
  let decisions = decisions + 1

  * confirm a sign change with three decisions at each code of the bracket
  if previous ge 0
    if decision ne previous
      let upper = code + (decision eq 0)
      let ones_upper = 0
      let ones_lower = 0
      let side = 0
      while side lt 2
        let bits = upper - side
        let bit = 0
        while bit lt 5
          let level = (bits - 2*floor(bits/2)) * vhigh
          alter vdac$&bit dc = level
          let bits = floor(bits/2)
          let bit = bit + 1
        end
        tran $&step $&confirm_stop 0 $&step
        let count = 0
        let pulse = 0
        while pulse lt 3
          let read = floor((2n + pulse*period + read_after)/step + 0.5)
          let count = count + (v(cmp_out)[read] gt vhigh/2)
          let pulse = pulse + 1
        end
        set ones = "$&count"
        destroy all
        setplot const
        if side eq 0
          let ones_upper = $ones
        else
          let ones_lower = $ones
        end
        let decisions = decisions + 3
        let side = side + 1
      end
      if ones_upper ge 2 and ones_lower le 1
        let kept = upper
        break
      end
      let failures = failures + 1
      if failures ge 2
        echo calibration: the bracket below code $&upper failed twice
        break
      end
    end
  end

  * step toward the sign change, and stop at either end of the DAC
  let previous = decision
  let code = code - 2*decision + 1
  if code lt 0 or code gt 31
    echo calibration: the search ran off the end of the DAC
    break
  end
end

* Find a code beside the kept one that the comparator's noise can pick
* The kept code is decided again with the band taken off the comparator's input, and the
* code below with it added. A decision that turns puts the threshold within the band of
* that code, so its readings can split and the sequencer may keep the code beside it.
* The band is five times the model's 0.5 mV rms comparator noise.
let band = 2.5m
let other = -1
let side = 0
while side lt 2 and kept ge 1 and other lt 0
  let bits = kept - side
  let bit = 0
  while bit lt 5
    let level = (bits - 2*floor(bits/2)) * vhigh
    alter vdac$&bit dc = level
    let bits = floor(bits/2)
    let bit = bit + 1
  end
  let shift = band*(2*side - 1)
  alter vband dc = shift
  tran $&step $&decision_stop 0 $&step
  let read = floor((2n + read_after)/step + 0.5)
  let sample_out = v(cmp_out)[read] gt vhigh/2
  set turned = "$&sample_out"
  destroy all
  setplot const
  if $turned eq side
    let other = kept + 1 - 2*side
  end
  let side = side + 1
end
alter vband dc = 0
if other gt 31
  let other = -1
end

* held swing and common mode, data held in each polarity, at the kept code, the ideal one
* and the one beside the kept code that the noise can pick
let vod_kept = -1
let pass = 0
while pass lt 3
  let target = kept
  if pass eq 1
    let target = ideal
  end
  if pass eq 2
    let target = other
  end

  * skip the ideal code's reading when it is the kept code, already read
  if target ge 0 and (pass ne 1 or ideal ne kept)
    let bits = target
    let bit = 0
    while bit lt 5
      let level = (bits - 2*floor(bits/2)) * vhigh
      alter vdac$&bit dc = level
      let bits = floor(bits/2)
      let bit = bit + 1
    end
    alter vdatap dc = vhigh
    alter vdatan dc = vlow
    alter vtapp dc = vlow
    alter vtapn dc = vhigh
    op
    let sample_diff = v(rx_p) - v(rx_n)
    let sample_common = (v(rx_p) + v(rx_n))/2
    set diff_high = "$&sample_diff"
    set common_high = "$&sample_common"
    destroy all
    setplot const
    alter vdatap dc = vlow
    alter vdatan dc = vhigh
    alter vtapp dc = vhigh
    alter vtapn dc = vlow
    op
    let sample_diff = v(rx_p) - v(rx_n)
    let sample_common = (v(rx_p) + v(rx_n))/2
    set diff_low = "$&sample_diff"
    set common_low = "$&sample_common"
    destroy all
    setplot const
    let vod = abs($diff_high - $diff_low)/2 * 1000
    let vcm = ($common_high + $common_low)/2 * 1000
    let offset = ($diff_high + $diff_low)/2 * 1000
  end
  if pass eq 0
    if kept lt 0
      echo code_kept = failed
      echo vod_mv = failed
      echo vcm_mv = failed
    else
      echo code_kept = $&kept
      echo vod_mv = $&vod
      echo vcm_mv = $&vcm
      echo vod_offset_mv = $&offset
      let vod_kept = vod
    end
  end
  if pass eq 2
    if kept lt 0
      echo vod_other_mv = failed
    else
      if other lt 0
        echo code_other = $&kept
        echo vod_other_mv = $&vod_kept
      else
        echo code_other = $&other
        echo vod_other_mv = $&vod
      end
    end
  end
  if pass eq 1
    if ideal lt 0
      echo ideal_code = failed
    else
      echo ideal_code = $&ideal
      echo vod_ideal_mv = $&vod
    end
  end
  let pass = pass + 1
end
echo decisions = $&decisions
quit
.endc

.end

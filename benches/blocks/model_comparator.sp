* Comparator offset for the model
.include {HEADER}
.include {NETLIST}

.csparam supply={vdd}

* supplies, the sense nodes near vdd - 0.35 V as the tail DAC sets them
vvss vss 0 0
vdd_cmp vdd_cmp 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
.param sense={vdd-0.35}

* bench inverter for real clock edges and the output load
.subckt bench_inverter vdd vss in out
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inverter

* two decisions, clock high from 4 to 8 ns and from 50 to 54 ns
* The step is held to 20 ps because a coarser one does not resolve the 0.3 ns decision.
vclock clock_src 0 pulse({vdd} 0 4n 100p 100p 4n 46n)
xclock vdd_bench vss clock_src cmp_clk bench_inverter

* The first decision sets the output latch to a known state with a 5 mV input,
* then the input steps to the trial value at 9 ns and settles for eight filter time constants.
vin_p in_p_src in_p_step {sense}
vin_n in_n_src in_n_step {sense}
vin_p_step in_p_step 0 pwl(0 0 1 0)
vin_n_step in_n_step 0 pwl(0 0 1 0)

* sense filters as in tail_dac, 10 kohm and 0.5 pF
rfilter_p in_p_src sense_p 10k
rfilter_n in_n_src sense_n 10k
cfilter_p sense_p 0 0.5p
cfilter_n sense_n 0 0.5p

xcmp vdd_cmp vss cmp_clk sense_p sense_n cmp_out comparator
xload vdd_bench vss cmp_out cmp_out_load bench_inverter

.control
set num_threads=1
let half = supply/2

* trip point from each starting state, by bisection over +-10 mV
foreach start -1 1
  let preset = 0.0025*$start
  let lower = -0.01
  let upper = 0.01
  let count = 0
  while count < 14
    if count = 0
      let trial = lower
    else
      if count = 1
        let trial = upper
      else
        let trial = (lower + upper)/2
      end
    end
    let trial_half = trial/2
    let preset_low = -preset
    let trial_low = -trial_half
    alter @vin_p_step[pwl] = [ 0 $&preset 9n $&preset 9.1n $&trial_half ]
    alter @vin_n_step[pwl] = [ 0 $&preset_low 9n $&preset_low 9.1n $&trial_low ]
    tran 20p 54n 0 20p
    let decided = -1
    let preset_out = -1
    meas tran decided find v(cmp_out) at=53.5n
    meas tran preset_out find v(cmp_out) at=7.5n
    set high = 0
    if decided > half
      set high = 1
    end
    set preset_high = 0
    if preset_out > half
      set preset_high = 1
    end
    destroy
    if $preset_high = 0
      if $start = 1
        echo "offset_mv = failed"
        quit 1
      end
    else
      if $start = -1
        echo "offset_mv = failed"
        quit 1
      end
    end
    if count = 0
      if $high = 1
        echo "offset_mv = failed"
        quit 1
      end
    end
    if count = 1
      if $high = 0
        echo "offset_mv = failed"
        quit 1
      end
    end
    if count > 1
      if $high = 1
        let upper = trial
      else
        let lower = trial
      end
    end
    let count = count + 1
  end
  if $start = -1
    let trip_up = (lower + upper)/2
  else
    let trip_down = (lower + upper)/2
  end
end

* Positive offset makes the comparator read 1 at a lower ref_sense - rep_sense.
let offset = -1000*(trip_up + trip_down)/2
let hysteresis = 1000*(trip_up - trip_down)
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
.endc
.end

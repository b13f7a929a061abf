# Serialiser: bench took five CPU minutes

## What was seen
Run through the sign-off tt header, the serialiser testbench took 295 CPU seconds. Its nine transients (the clk_word phase, the four words and seven runs of the setup bisection) were capped at 5 ps, and 20,300 time points of about 470 transistors were solved, most of them at the cap.

## Cause
Between clock edges the circuit is still, but the 5 ps cap kept the step small there too. At the edges the step is set by the truncation error, not by the cap.

## Fix
Each transient is now capped at 20 ps, which cuts the time points to about 7,800. Against the 5 ps run at tt, tcq_ps moved by 0.1 ps, load_delay_ps by 0.6 ps, setup_ps by 0.02 ps and idd_ma by 0.2 %. A 50 ps cap was tried as well and moved load_delay_ps by 6.9 ps, so it was not kept. The bench still takes about 2 CPU minutes a corner (137 s at tt, 122 s at ss_cold), because the seven bisection runs of 12 ns each are three quarters of the work.

## Run
/work/runs/h8/out/serialiser/tt (5 ps, summarised in /work/runs/h8/ser_old_tt.txt), /work/runs/h8/out/serialiser_50p/tt, and /work/runs/h8/out/serialiser/{tt,ss_cold} (20 ps).

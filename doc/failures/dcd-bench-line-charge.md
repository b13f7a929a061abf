# UI mismatch bench: crossings moved by the line's start-up charge

## What was seen

The first dcd deck held both clock phases at mid-supply until 1 ns and let the registers start from the operating point. In a scratch run at tt without mismatch it read 4.4 to 7.7 ps for the 1010 pattern, falling as the measured window was moved later. On mismatch samples 1 and 2 it read 22 and 46 ps, and the far-end differential at the operating point was -0.21 V and -0.39 V. The registers also sent three equal bits before the pattern began.

## Cause

With mismatch, the clock buffer resolves the idle mid-supply inputs to one phase, so the mux selects one register and the operating point charges the line to a full static level. The line's skin-effect tail still holds 7 % of a step 10 ns later and 5 % after 20 ns (step response of `benches/channel.sp` with 200 fF pads). For a 1010 pattern the tail is an offset of about 25 mV, which moves rising crossings one way and falling crossings the other by about 12 ps. The registers' slave latches start in any state because the operating point never clocks them.

## Fix

Both pads are started at 0.9 V with `.ic`, so the line holds no differential charge at t = 0. Every shift cell and the mux's odd latch are started holding the word, with levels taken from the pattern's parameter so that `alterparam` and `reset` move them with the word. The clocks are the lane's pulses, starting at 0.1 ns. The far-end differential is then 0 V until the first bit arrives in all 20 samples.

That left the even/odd part at +3.7 to +10.0 ps in every sample, and a 60 ns run of sample 6 showed it falling from 6.2 ps to -0.7 ps. The PMOS gates of the Gm1 switches start with the level shift of the static bit, and the shift's 4.6 kohm and 4 pF take about 20 ns to reach the mean of a switching pattern. The four pre-driver outputs are now also started at their mean levels under a 1010 pattern at tt (vdd - 0.85 V for gate_np and gate_nn, vdd - 1.085 V for gate_pp and gate_pn). On sample 6 the even/odd part then stays at -1.0 to -1.2 ps from 7 ns to 36 ns, and the measured bits start at about 6 ns. Starting the mux outputs at mid-swing was also tried and failed, because the pre-driver's gain turns its own input offset into a full level, so the line started at -0.22 V on sample 6.

## Run

`/work/runs/h7/t/dcd_tt` (tt, first deck), `signoff sim signoff/lane.toml dcd --corner tt --samples 2` before and after the first change, `--samples 6` with the mux start, `--samples 20` before and after the second change (`/work/runs/h7/dcd_samples_run1`, `/work/runs/h7/dcd_samples_final`), and `/work/runs/h7/t/long2` and `long3` (sample 6, 60 ns and 36 ns).

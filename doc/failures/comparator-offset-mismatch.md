# Comparator offset under mismatch

## What was seen
On the 20 fixed-seed mismatch samples at tt, `benches/blocks/comparator.sp` gave the StrongARM comparator offsets from -10.6 to +8.9 mV (sigma 4.9 mV). One LSB of the tail DAC is about 10.5 mV at the sense nodes, and the kept code has 6.0 mV of margin at tt and 1.3 mV at ss_cold. At nominal tt the same deck also showed 44 mV of kick on each sense node at the clock edges, with 5.2 mV still left one clock period after the edge.

## Cause
The input pair (4 um x 0.5 um, m=2, per side) and the minimum-length latch devices were too small for a 10.5 mV LSB. The kit draws one threshold shift for each device instance and scales it by 1/sqrt(l w mult). An `m=` multiplier leaves `mult` at 1, so both fingers of the pair shared the shift of a single finger. With `nf=2` and the total width, the old sizes still gave a sigma of 3.9 mV.

The input pair could not simply be made larger. Its gates are coupled to the tail node, which swings by about 1.2 V at every clock edge, and that charge lands on the 0.5 pF filter capacitors. Reaching a sigma near 1 mV needs about 60 um² per side, which would have multiplied the kick by about 15.

## Fix
A continuous preamplifier now drives the StrongARM. It uses an NMOS pair of 32 um x 2 um per side (nf=4), about 40 kohm resistor loads and a resistor tail, draws about 20 uA and gains 7.6 at tt. Its gates never switch, so the latch's kick reaches the sense nodes only through the pair's drain overlap. The latch devices are now 3 um x 0.4 um, and the StrongARM pair uses `nf=2` in place of `m=2`.

The 20 samples now give a mean of -0.10 mV and a sigma of 0.67 mV, with the worst sample at -1.58 mV. The decision at 10 mV overdrive takes 0.92 ns at ss_cold and 1.17 ns at ss. The kick peaks at 8.5 mV at tt and leaves 0.32 mV one period later. Both sense nodes move together, so less than 0.001 mV of that residue is differential.

The cost is settling. The preamplifier's gates add about 0.2 pF to each sense node, which raises the sense-node time constant at tt from 6.9 to 9.9 ns, so a step needs about 48 ns, not 32 ns, to settle to 1 %. A 100 fF MIM capacitor on each preamplifier output was also tried. It cut the kick peak to 2.5 mV, but it slowed the preamplifier enough that `model_comparator` read 0.32 mV of hysteresis at tt (0.13 mV without the capacitors), so it was removed.

## Run
Old comparator: /work/runs/h2/runs/orig_final/{tt,ss_cold,tt_sample_1..20}, and /work/runs/h2/runs/orig_nf/tt_sample_1..20 with `nf=2`. The steps are in /work/runs/h2/runs/v1 to v6, with v6 holding the MIM capacitors. The final circuit is in /work/runs/h2/runs/G20/tt_sample_1..20 and /work/runs/h2/runs/G/{tt,ss,ss_cold,ff}. `make blocks BLOCK=comparator` gave the same corner figures to within 0.01 ns and 0.01 mV, and the kick peaks to within 0.15 mV. The settling runs are /work/runs/h2/op/st_orig.sp and st_v4.sp at tt.

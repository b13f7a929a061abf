# Output stage bench: 131 operating points a corner

## What was seen
The output stage's block deck took 69 to 99 CPU seconds a corner through sign-off's header, and it runs at every corner of the model bench, in the lane bench, at the crossed corners and under faults. It solved 131 operating points a corner: a scan of all 32 codes at each of the four tap weights, a held point and a three-point DC sweep for Gm2 x R_T at each weight. Every one of them fell back to gmin stepping. The 18 ns edge transient at 5 ps steps took about 3,700 time points.

## Cause
The direct Newton start never converges on this deck, so each operating point paid about 100 iterations before its gmin stepping began. The code scan at the weights other than the sign-off weight found the same code each time, and its only other output was a VOD per code that nothing reads. The transient held the ones for 2 ns before the first edge, although the operating point already holds them.

## Fix
The deck finds the sign-off weight's code by bisection and brackets every other weight's code one code a step from it, bounded by 32 tries. The bracket ends on the code it keeps, so the held readings come from its last operating point. Gm2 x R_T takes two operating points at 20 mV either side of balance. Every operating point skips the direct Newton start (`option noopiter`). The edge pattern starts at 0.4 ns and runs at steps of up to 10 ps, with its measure windows moved with it. A search that does not bracket still prints `dc_code = failed` and stops the run.

The per-code VOD lines (`vod_mv_cN`) are no longer printed. No list of required figures names them, and the model takes its VOD table from the model driver deck.

A DC sweep across the codes was tried first, with one swept source driving the five bit sources. Under sign-off's start-up file every sweep point fell back to gmin stepping (about 270 iterations a point against about 250 for a fresh operating point), so the sweep cost more than the operating points it replaced. Note that a rendered deck run by a plain `ngspice -b` gives other figures, because sign-off's start-up file sets `ngbehavior=hsa`, which scales the netlist's sizes to micrometres. To rerun a rendered deck by hand, point `SPICE_USERINIT_DIR` at the run's `spice` folder.

## Result
Every code is unchanged (21 at ss, 14 at tt, 22 at ss_cold and 7 at ff, at every weight), and every other figure moved by less than 0.3 % (0.15 mV at most on a millivolt figure).

| Corner | CPU before (s) | CPU after (s) | Largest change |
|---|---|---|---|
| ss | 83.2 | 12.5 | pad_overshoot_pct 0.04 % |
| tt | 98.8 | 12.8 | tp1_excursion_mv 0.04 mV |
| ss_cold | 89.3 | 15.0 | tp1_excursion_mv 0.10 mV |
| ff | 68.9 | 20.0 | gm1_peak_ratio 0.27 %, tn1_excursion_mv 0.15 mV |

## Run
`LANE_BLOCKS=output_stage signoff sim signoff/lane.toml model --corner C --out /work/runs/stagedeck/before_output_stage_C` on commit e967a8a, and the same command with `after_output_stage_C` on commit 77fab69, one corner at a time on a shared machine. Run by hand at ss with sign-off's start-up file, the rendered decks took 71.2 s before and 13.0 s after. The DC sweep trial is /work/runs/stagedeck/try/prof1/deck12.sp.

# Pre-driver: PMOS gate level that follows the PMOS threshold

## What was seen

At the crossed corner B (ff, 1.71 V, 125 C, resistors and capacitors low) the output stage delivered 297 mV of held far-end VOD at code 13, under the 320 mV bar. The off-side Gm1 PMOS switch carried 336 uA, with its Vsg 39 mV above its 0.43 V threshold. At ss it kept 127 uA with a margin of 61 mV.

## Cause

The PMOS gates sat an NMOS diode's Vgs below the NMOS gates, so their high level followed the NMOS threshold, while the switch that must stay off follows the PMOS threshold. The NMOS diode's body effect also took 0.07 V off the PMOS swing, which left 0.37 V at B.

With the on-side switch saturated, tp1 sits one on-side Vsg above the low gate level, so the off side stays below its threshold by the PMOS swing less the on side's overdrive. A PMOS diode in its own well follows the PMOS threshold, which keeps the on side out of deep triode at the hot corners, and it has no body effect, so it passes the whole stage-2 swing to the PMOS gates.

## Attempts

Figures are for the held operating point at the code that the output stage deck finds. The off-side current and margin (threshold minus Vsg) come from an operating point of that deck at the same code. The edge is the slower of the pre-driver deck's rise and fall.

| Corner | tt | ss | ss_cold | ff | A | B |
|---|---|---|---|---|---|---|
| VOD before (mV) | 366.0 | 343.4 | 363.7 | 360.2 | 363.6 | 297.0 |
| VOD after (mV) | 367.0 | 352.0 | 363.8 | 360.4 | 363.7 | 324.7 |
| Gm1 PMOS off before (uA) | 19 | 127 | 7 | 3 | 1 | 336 |
| Gm1 PMOS off after (uA) | 9 | 48 | 8 | 1 | 1 | 93 |
| Off-side margin before (mV) | 155 | 61 | 163 | 208 | 259 | -39 |
| Off-side margin after (mV) | 206 | 142 | 157 | 270 | 264 | 74 |
| Gm2 PMOS off before (uA) | 27 | 152 | 5 | 13 | 6 | 285 |
| Gm2 PMOS off after (uA) | 26 | 148 | 5 | 13 | 6 | 272 |
| PMOS swing before (V) | 0.45 | 0.41 | 0.40 | 0.48 | 0.49 | 0.37 |
| PMOS swing after (V) | 0.52 | 0.48 | 0.41 | 0.56 | 0.52 | 0.44 |
| PMOS tail headroom before (mV) | 318 | 242 | 155 | 400 | 340 | 306 |
| PMOS tail headroom after (mV) | 354 | 224 | 282 | 467 | 464 | 220 |
| Slowest edge before (ps) | 280 | 332 | 302 | 259 | 281 | 343 |
| Slowest edge, first attempt (ps) | 1328 | 1309 | 271 | 1313 | 391 | 2069 |
| Slowest edge after (ps) | 283 | 317 | 253 | 264 | 253 | 292 |
| Pre-driver current before (mA) | 3.75 | 2.96 | 3.02 | 4.77 | 3.70 | 3.77 |
| Pre-driver current after (mA) | 3.75 | 2.96 | 2.99 | 4.76 | 3.67 | 3.78 |

The first attempt replaced each NMOS diode with a PMOS diode (w=32, l=0.15, nf=4) whose well sits on its source, so it has no body effect and tracks the switches' threshold at their own length. It gave the held figures of the table, but the edges grew to 1.3 to 2.1 ns. The diode passes nearly all of the stage-2 swing at DC, while the 1.25 pF coupling capacitor against the 0.2 pF PMOS gate load passes only about 86 % of it on the edge. The rest arrived through the diode and the 45 uA sink over several ns, so the 90 % point of the held levels came late. The old NMOS diode had hidden this, because its body effect made the DC swing about 85 % of the stage-2 swing.

The second attempt kept the diode and raised the coupling capacitor to 4.0 pF (w=l=44.7 um), which passes about 95 % of the swing on the edge. Capacitors of 2.5, 3.0 and 4.0 pF gave slowest edges of 303, 280 and 261 ps at tt and 313, 292 and 272 ps at B before the estimates below were added. The well of each diode (10 fF on the NMOS gate net) and the bottom plate of each capacitor (30 fF on the PMOS gate net) are now carried as estimates, which cost about 20 ps at tt. The pre-driver's current did not change.

The calibration bench with mismatch seed 1 at B kept code 13 and read 328.8 mV after the change, against 298.4 mV before. At A it kept code 16 and read 372.0 mV both before and after.

## Result

The held VOD at B meets the bar with 4.7 mV to spare. At B the Gm1 PMOS off side still carries 93 uA, because the 0.44 V stage-2 swing at low resistors leaves only 74 mV once the on side's overdrive is taken off. The rest of the shortfall at B is the Gm2 PMOS off side (272 uA), which is set by the output stage's own level shift. The pre-driver deck now prints the larger off-side Gm1 PMOS current of the two held states (i_gm1_p_off_ua) at its mid-scale code. It read 21, 79, 4, 9, 1 and 406 uA before the change and 10, 30, 4, 4, 1 and 119 uA after it (tt, ss, ss_cold, ff, A, B).

The Gm1 current peak grew at tt from 1.24 to 1.30 times the settled current, and at A from 1.33 to 1.44, because the PMOS gates now swing their full level on the edge. At ss_cold the PMOS low level rests near 0.04 V with the sink in triode, which strengthens the on side and nearly doubles the PMOS tail's headroom there.

A larger PMOS swing at B would take a larger stage-2 swing there. At B the stage-2 tail keeps only 59 mV above its Vdsat, and the stage-2 off side leaks 111 uA because stage 1 swings only 0.46 V.

## Run

`make blocks BLOCK=predriver,output_stage` and `make blocks BLOCK=model_driver` at tt, ss, ss_cold and ff. The same decks ran at A and B through the model bench's block runner with corner headers written as sign-off writes them. The calibration bench ran as sign-off renders it, with mismatch seed 1. Folders are /work/runs/predriver/out/base (before), a1 (first attempt), a2 and final (second attempt), each with CORNER/DECK, CORNER/op and cal/CORNER. The runs were made in copies of commits c11a9c9 to 4744d99, when `benches/channel.sp` was the coupled ladder, so every deck above that drives the channel saw the ladder. On the fitted loss section, which the lane uses again from commit e5d9132, the held VOD reads about 2 % lower at DC (the output stage deck read 358 mV at tt on commit bd53d2e, before this change). The lane's figures with this pre-driver on the fitted section are in the README, from the CI run on commit 069e0e4.

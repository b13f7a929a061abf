# Block decks at crossed corners

## What was run

Every deck in `benches/blocks` ran once through the model bench's block runner (`LANE_BLOCKS`) with a corner header written as sign-off writes one, at the corners that the specification allows and the locked corners leave out. The four locked corners were run the same way for comparison. The output stage and the CMFB were simulated from the merged extraction of commit bd53d2e.

| Corner | Transistors | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| A | ss | 1.89 | -40 | high |
| B | ff | 1.71 | 125 | low |
| C | ss | 1.71 | 125 | low |
| D | ff | 1.89 | -40 | high |
| E | sf | 1.80 | 27 | typical |
| F | fs | 1.80 | 27 | typical |

The runner has no list of figures for clock_buffer, mux_2to1, pad_esd, serialiser and tail_dac, so it stops on them after ngspice has finished, and their figures were read from the logs. The calibration bench ran with mismatch seed 1 at A and B, and at tt for reference.

## What held

No deck failed a figure or an ngspice run, and the model's parameters passed the model bench's own checks at all six corners. The clock duty error stayed under 4.3 ps, the mux checked all 48 bits with at most 2 ps of even/odd mismatch, the serialiser read all four words with a setup of 78 to 153 ps, the cm_ok window edges stayed at -46.3 to -46.8 and +42.1 to +42.7 mV, and the CMFB kept at least 62 degrees of phase margin (D). Gm2 x R_T (0.54 at C, 0.75 at A, 0.77 at D) and the pre-driver edges (up to 362 ps at C) stay outside the plan as at the nearest locked corners, where they are already open. At C the Gm2 NMOS tail keeps only 26 mV above its Vdsat, against 76 mV at ss, because the low resistors shrink the shift that sets its switch gates. At A the calibration kept the ideal code 18 and read 364.6 mV.

## What failed

At B the output stage delivers too little of its tail. With data held at the code that the replica search finds (13), the far-end VOD is 291 mV, below the 320 mV bar, against 353 mV at ff and 336 mV at ss. The calibration bench at B keeps code 15, which is the ideal code of the replica, and reads 296.5 mV, so the code is right for the replica and wrong for the swing. The replica sees only the tail current, so no code search on it can recover the loss. Code 23 would give 349 mV.

## Cause

At ff and 125 C the PMOS threshold falls to about 0.43 V (0.73 V at tt). Both PMOS switch pairs keep their off side conducting.

| Held operating point, code 13 at B | Off-side Vsg (V) | PMOS threshold (V) | Off-side current (uA) | Same at ss, code 23 (uA) |
|---|---|---|---|---|
| Gm1 PMOS (gate_pn against tp1) | 0.47 | 0.43 | 319 | 119 |
| Gm2 PMOS (gp2n against tp2) | 0.50 | 0.43 | 291 | 159 |

The Gm1 PMOS gates sit an NMOS diode's Vgs below the NMOS gates, so their high level (0.69 V) does not follow the PMOS threshold. The on-side Gm1 PMOS is in triode, which puts tp1 only 0.11 V above the high pad, so the off side sees 1.16 - 0.69 V. The off-side Gm2 PMOS sees the level shift (a fixed sink current through a res_high_po, 0.38 V at low resistors) plus the on side's drop of 0.12 V. The low resistors also take the pre-driver's PMOS swing down to 0.37 V (0.48 V at ff).

## Fix

No circuit was changed. The proposed fix is to make both PMOS gate levels follow the PMOS threshold. The pre-driver's PMOS gate shift would come from a PMOS diode rather than the NMOS diode, so the off-side Vsg stays a set margin under the threshold. The Gm2 level shift would use a sink current derived from a PMOS replica across a res_high_po of the same type, so that its I x R follows the threshold rather than the resistor corner. This is the open item on Gm2 steering at ss, which at B also reaches the Gm1 pair. A check of the held far-end swing after calibration would catch any steering loss that the replica cannot see. After such a change, you must rerun the output stage deck and the calibration bench at B, ss and ss_cold, because ss_cold needs the largest shift for the tail's headroom.

## Run

`python3 benches/lane.py model` with `LANE_BLOCKS` set to each deck in turn, and the calibration deck rendered as sign-off renders it, in /work/runs/crossed (out/CORNER/DECK, cal/CORNER, op/ for the operating points).

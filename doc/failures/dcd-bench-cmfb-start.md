# UI mismatch bench: CMFB started open, common mode ramping through the measured bits

## What was seen

On mismatch samples the dcd bench's high/low figure kept moving long after the bits that it reads. A 40 ns run of sample 1 at tt with the 1010 pattern read −18.0 ps over bits 8 to 17 and −21.7 ps over bits 88 to 97, still falling. Through the same run the output common mode at the pads rose from 0.97 V at 2 ns to 1.22 V at 30 ns, and pctrl climbed from 0.39 V to 0.57 V without settling. Without mismatch pctrl started at 0.59 V, where the loop holds it.

## Cause

The deck starts the pads at 0.9 V with `.ic`, so that the line holds no differential charge at t = 0 (see the note on the line's start-up charge). That holds the CMFB's sense divider at the reference during the operating point and opens its loop. The error amplifier's output then settles wherever its own offset puts it, 0.36 V on sample 1 against 0.61 V with the loop closed. Once the pads are released, the unbalanced PMOS and NMOS tails charge the line's common mode, and the CMFB slews pctrl back through its 12.3 pF at about 5 mV/ns, so the common mode ramps through every measured bit. The tails' headroom moves with it, and with it the high and low bits' lengths.

## Fix

The deck first runs an operating point with no `.ic` applied, in which the loop is closed and the data held. It reads pctrl there and, through `alterparam` and `reset`, starts pctrl and ccomp at that level in the transient. With no DC current in R_C, ccomp sits on pctrl. On sample 1 the common mode then stays within 0.899 to 0.910 V through 40 ns, and the 1010 figure reads −23.3 ps over bits 8 to 17 and −22.2 ps from bit 40 on.

The fix moves the figures of the old deck as well. The table gives samples 1 to 5 at tt (schematic blocks with the extracted output stage and CMFB): the old deck as it was, the old deck with the closed start, and the new deck of both patterns in one transient with the mismatch draws lined up with the old deck's.

| Sample | Old deck, even/odd (ps) | Old deck, high/low (ps) | Old deck closed, even/odd (ps) | Old deck closed, high/low (ps) | New deck, even/odd (ps) | New deck, high/low (ps) |
|---|---|---|---|---|---|---|
| 1 | 0.53 | −19.14 | 0.10 | −23.25 | 0.24 | −23.41 |
| 2 | −2.78 | −9.39 | −3.14 | −10.73 | −2.58 | −11.32 |
| 3 | 1.64 | 4.45 | 1.69 | 4.49 | 1.81 | 4.22 |
| 4 | −1.10 | 8.06 | −0.96 | 7.89 | −0.67 | 7.62 |
| 5 | 0.17 | 20.99 | −0.14 | 25.26 | 0.13 | 25.00 |

The closed start moves the high/low part by up to 4.3 ps on these samples, where the open CMFB had the furthest to slew. The new deck reads within 0.6 ps of the old deck with the same start.

The new deck leaves out the serialiser and the comparator, feeds d_even and d_odd from the kit's buffers, and loads ck and ckb with 35 fF each for the serialiser's clock pins and wire, the charge that they draw on an edge at tt. It runs 1010, a double bit and 0101 in one 17.8 ns transient, where the old deck ran two of 9.4 ns. Rendered for sample 1 at tt and run side by side with sign-off's start-up file on a loaded machine, the old deck took 64.3 and 66.4 CPU s and the new one 20.5 to 22.2 CPU s in four runs.

## Run

`signoff sim signoff/lane.toml dcd --corner tt --samples 5` on commit 008bcf9 (old deck) and 4074381 (new deck), and each sample's rendered deck rerun with ngspice and sign-off's start-up file: the 40 ns runs of sample 1, the old deck with the closed start, and the new deck with dummy instances in place of the serialiser, the word buffers and the comparator so that every block draws the same mismatch as in the old deck.

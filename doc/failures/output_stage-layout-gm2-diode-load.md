# Output stage layout: Gm2 lag lengthened by the gate diodes

## What was seen

With the Gm2 PMOS gate diodes first drawn between the shift sinks and the Gm2 PMOS pair, the extracted stage at tt read a Gm2 lag of 199.3 ps and tau_D of 49.8 ps at trim 0, against 189.0 and 46.1 ps before the change. On the schematic both were unchanged (131.4 and 28.7 ps against 132.4 and 29.2 ps), so the growth came from the drawing. Of the 10 ps of lag, about 2 ps came from the lower unit current of the recentred replica (197.2 ps with the old replica width).

## Cause

The diode rows join the PMOS gate spines near the top of the block to the NMOS gate spines near the bottom. In that first place, the NMOS gate spines grew from 85 to 215 and 229 um and every delay and output spine by 35 um. With the rows moved beside the Gm2 NMOS pair (12 fingers of 4 um), the extracted capacitance of gn2p was still 85 fF against 44 fF before and that of gp2p 80 fF against 51 fF, because the diodes' wells sit on gn2p and gn2n and the PMOS gate spines now reach down to them.

## Fix

The diode rows were moved beside the Gm2 NMOS pair, so only the PMOS gate spines reach down to them, and drawn in 4 um fingers. The separate 11 uA diode source was dropped, and the shift source now feeds both shifts. These steps brought tau_D at tt to 48.1 ps and the lag to 192.3 ps with R_D unchanged. R_D was then cut from 79 to 68 ohm (w=5.73, l=1.1, two in parallel). With that value, the lag and tau_D are no longer than before at all four locked corners and every trim.

| Step, tt, trim 0 | tau_D (ps) | Gm2 lag (ps) |
|---|---|---|
| Before the change (9d97048) | 46.1 | 189.0 |
| Diodes near the top, 8 um fingers | 49.8 | 199.3 |
| Beside the Gm2 NMOS pair, 4 um fingers, shared source | 48.1 | 192.3 |
| Same, R_D 70 ohm | 44.1 | 186.3 |
| Same, R_D 68 ohm (784ddb8) | 42.4 | 184.3 |

## Run

`LANE_BLOCKS=model_stage,model_gm2_lag signoff sim signoff/lane.toml model --corner tt` after `make merged`, on drafts between aa640d2 and 296e9df (run folders e1_tt, e9_tt, e8_tt and e11_tt in /work/runs/gm2), and at 784ddb8 (f1_tt). The schematic figures are from `--schematic` runs of the same command (s1_tt, and hs_tt on 9d97048). The node capacitances were summed from the C lines of build/merged/output_stage.spice.

# Output stage layout: wire load on the delay and trim nodes

## What was seen

The first redraw put the four switch rows together against the output edge and split the Gm2 gate networks into one band above the Gm2 PMOS row and one below the Gm2 NMOS row. Its extraction carried 359 fF of wiring on txp against 417 fF for the old floor plan, but the model_stage deck at tt read tau_d_ps_t0 as 56.4 ps against 48.1 ps, and c_out_ff as 1624 fF against 1608 fF.

## Cause

R_D charges the delay node, everything on it and, through C_D, the Gm2 gate nodes. Wire capacitance to ground on any of these nets adds almost fully to tau_D and to the pin capacitance, while coupling between nets that move together costs little. The two bands stretched the delay spines over the whole stack, and the trim switch nodes, which float while their switches are off, ran to spines across the block. On a later floor plan that read 50.0 ps, deleting the wiring capacitors of one group of nets from the extracted netlist gave 36.3 ps without those of the delay nodes, 44.2 ps without those of the trim switch nodes, and 45.7 and 44.3 ps without those of the Gm2 PMOS and NMOS gates.

## Fix

The trim banks got their own row with their switches directly under them, each bottom plate joined to its switches by a straight met3 strap, and the shift resistors, delay capacitors and sinks were set against the spine channel. The MIM capacitors use a contact stripe of a tenth of the plate (ccov 10), because Magic extracts the met4 over a top plate as wiring to the bottom plate. Alternate switch fingers are mirrored so that neighbouring units face each other with the same net, and the Gm1 fingers of each side are grouped, which took txp to 249 fF. tau_d_ps_t0 came to 46.4 ps and c_out_ff to 1508 fF. The schematic's 30 ps and 957 fF are still out of reach, because of the delay spines between the two bands and the source to drain coupling inside the switch rows.

## Run

benches/blocks/model_stage.sp at tt through `make blocks BLOCK=output_stage,model_stage CORNER=tt` on each extraction, and scratch runs of the same deck at tt with the locked tt header on extracted netlists with one group of wiring capacitors deleted.

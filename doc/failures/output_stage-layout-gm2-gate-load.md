# Output stage layout: wire load on the Gm2 gates

## What was seen

The extracted stage biased exactly like the schematic, but it settled late after an edge. A scratch transient deck at tt drove the schematic and the extracted stage side by side, each with its own pre-driver, tail DAC at code 15, CMFB, pads and channel. After eight ones, the far-end low level of the following 1010 bits was −107 mV against −157 mV for the schematic, and the pad swing 2.3 ns after an edge was −329 mV against −357 mV. That floor plan already had the outputs on the left edge and the tail arrays in two rows, and signoff gave 3345 fF of wiring.

## Cause

The delay capacitors pass the fast part of the delayed swing to the Gm2 gates as a capacitive divider, and the wire capacitance on gp2p, gp2n, gn2p and gn2n adds to its lower leg. The rest of the swing only arrives through the 11 to 18 kohm shift resistors, tens of ns later. The gate nets reached a single spine channel on the right through tracks that crossed most of the block, and the shift rows sat away from the Gm2 rows, so gp2p carried 168 fF. Deleting only the wire capacitors of gp2p and gp2n from an intermediate extraction (3198 fF) brought the far-end level back to −158 mV.

## Fix

The Gm2 PMOS pair, the gate sinks, the resistors, the capacitors and the shift sources were stacked next to one another, and the narrow rows were set against the right-hand channel. The Gm2 gate spines come first in that channel with 2 um to their neighbours, and the Gm1 gate ports moved to short spines beside the outputs. gp2p fell to 104 fF and gn2p to 60 fF, with 3225 fF of wiring in all. The far-end low level rose to −145 mV and the pad swing 2.3 ns after the edge to −350 mV. Most of what is left is coupling inside the switch rows (117 fF from txp to tp1) and the bottom plates of the delay capacitors.

## Run

The scratch transient deck at tt with the locked tt header, on the extracted netlist of each floor plan, and `signoff run` with `--only drc,lvs,pex` for each.

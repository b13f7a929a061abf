# Output stage layout: gate diode drawn as one multi-finger cell

## What was seen

The first drawing of the Gm2 PMOS gate diodes placed each one as a single kit cell of six 8 um fingers at 0.15 um, in a row of its own with the gate pads and source and drain drops that `mos_row` draws for every other row. LVS failed, and the extracted netlist showed every finger of both diodes with gate, drain, source and body on one net, which joined gp2n to gn2n (and gp2p to gn2p) through the diode rows.

## Cause

No other row of the output stage uses a multi-finger cell at 0.15 um. Its gate pads and contacts sit 0.44 um apart, and the metal that `mos_row` adds for the gates and for the diffusion columns merged with them in the extraction. The cause inside the cell was not pursued.

## Fix

Each diode is drawn as single-finger units of 4 um, mirrored in turn as in the switch rows, and the schematic lists it as one device with nf=10 (parallel units are compared as one). LVS then matched.

## Run

`make build/gds/output_stage.gds` and `signoff extract signoff/driver.toml output_stage` on drafts of layout/output_stage.tcl between aa640d2 and 296e9df. The extracted netlist is build/signoff/driver.extract.output_stage/cells/output_stage/flat.spice.

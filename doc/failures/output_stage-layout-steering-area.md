# Output stage layout: area of the first drain-steered drawing

## What was seen

The first drawing of the drain-steered tap segments matched the schematic in LVS and passed DRC, but the block grew from 124225 to 146306 um² (17.8 %) and its wiring capacitance from 3974 to 5292 fF. The height grew by 71 um and the width by 11 um.

## Cause

Most of the height came from the segment logic. The cross-coupled drivers put eight more nets on both the gate and the source and drain tracks, so the PMOS and NMOS logic rows each grew from about 25 to 45 um. The NMOS steering switches, drawn in the schematic's 9 um fingers at the end of the upper NMOS tail row, made that row 5 um taller than its 4 um tail units needed. The width came from eight new spines for the steering and dump gates and four for the added PMOS units' drains, each 1.4 um wide.

## Fix

The PMOS and NMOS logic rows now stand side by side at one height and keep every track, so each track runs through both rows (`mos_row` with all_sd and band). The NMOS steering switches are drawn as 4.5 um fingers, twice as many, which LVS compares as the same total width. The NMOS steering and dump gate spines stay below the NMOS logic, so they run in the columns of the added PMOS units' drain spines, which stay above the Gm1 PMOS switch row. Nets that stay inside one row or one tail array keep their met2 track and take no spine. The block then measured 133759 um² (7.7 % over the previous drawing) with 5119 fF of wiring.

## Run

`signoff run signoff/driver.toml --only drc,lvs,pex` on commits 8b4d9b6 (first drawing) and b0bd110 (fix), area and wiring capacitance from the output_stage figures of build/signoff/driver/report.json. The previous drawing's figures are from the same command on commit 008bcf9.

# Tap stage: units steered into a tail that the series enables still held open

## What was seen

With the tap's units steered at their drains, a write from TAP 0 to TAP 2 at ss_cold_1v71_low took the current of segment B's NMOS units from 405.5 to 205.3 µA for about 1.1 ns. At ff_cold_1v89_high the same write took them from 406.3 to 347.9 µA.

## Cause

At TAP 0 the series enables hold ttp and ttn apart from the steering pair, and ttn floats down to vss. On the write, the steering pair's NAND driver put the units onto ttn before the minimum NAND and inverter behind tap_on and tap_off had closed the series enables, whose 90 and 144 um gates they drive. For that time the units pulled ttn toward vss and fell into triode.

## Fix

The series enables now close fast and open slowly. The PMOS pull-ups of the tap_on NAND (xonap, xonbp) and the NMOS pull-down of the tap_off inverter (xoffn) are 4 um, and the other devices of both gates keep their minimum widths. The enables therefore close before the units reach ttp and ttn and open after the units have been dumped.

| Corner | Write | Enable drivers | Segment B NMOS units, least current through the write (µA) | Settled (µA) |
|---|---|---|---|---|
| ss_cold_1v71_low | 0 to 2 | minimum | 205.3 | 405.5 |
| ss_cold_1v71_low | 0 to 2 | fast-closing | 379.1 | 405.5 |
| ss_cold_1v71_low | 2 to 0 | fast-closing | 396.3 | 412.2 |
| ff_cold_1v89_high | 0 to 2 | minimum | 347.9 | 406.3 |
| ff_cold_1v89_high | 0 to 2 | fast-closing | 388.5 | 406.3 |

## Runs

A scratch transient of the output stage deck's setup with PRBS7 running and the TAP bits stepped at 20 ns (not committed), run with ngspice on the circuits of f893abe (minimum drivers) and 748f2fe (fast-closing drivers). The figures are from the schematic.

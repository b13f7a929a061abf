# Output stage: first steering switches dropped too much

## What was seen

The first steering switches into the tail nodes were sized like the tap stage's series enables, 20 um a PMOS unit and 12 um an NMOS unit. They dropped more than the 10 mV that the thin Gm2 NMOS tail allows an added unit:

| Switch at TAP 2 | ss_hot_1v71_low (mV) | ss_cold_1v71_low (mV) |
|---|---|---|
| PMOS into tp1 (3 units) | 22.8 | 29.2 |
| PMOS into tp2 (2 units) | 21.7 | 31.2 |
| NMOS into tn1 (3 units) | 14.0 | 8.8 |
| NMOS into tn2 (2 units) | 10.0 | 6.0 |
| PMOS into ttp (5 units) | 27.3 | 37.6 |
| NMOS into ttn (5 units) | 16.1 | 10.0 |

## Cause

The PMOS switch into a tail node has only the tail node's level as its gate drive, about 1.2 V at 1.71 V and −40 °C, where the PMOS threshold is highest. The NMOS switch's source is the tail node, so it loses both gate drive and body bias at 125 °C. The series enables were no guide, because they drop 34 mV at ss_cold_1v71_low at TAP 2, which the tap's tail can afford and an added main unit cannot.

## Fix

The switches into the tails are 60 um a PMOS unit and 18 um an NMOS unit. The worst drops are now 11.2 mV (PMOS into tp2, ss_cold_1v71_low, TAP 1) and 9.5 mV (NMOS into tn1, ss_hot_1v71_low, TAP 1). The tap stage takes the same widths, and its PMOS switches drop up to 18.9 mV where its tail has over 360 mV of room.

The wider switches load the common-source nodes. At tt the Gm1 current peak against the held current rose from 1.212 to 1.227, the tp1 excursion fell from 108 to 100 mV, and the pad overshoot of the deck fell from 38.9 to 38.7 %.

## Runs

The first widths were run with `signoff sim signoff/crossed.toml stage --corner ss_hot_1v71_low --schematic` and the same at ss_cold_1v71_low, on a working copy that differed from f893abe only in these widths. The final widths were run on 748f2fe with the same commands and, at tt, with `LANE_BLOCKS=output_stage signoff sim signoff/lane.toml model --corner tt --schematic`. All figures are from the schematic.

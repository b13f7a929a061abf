# CMFB: low phase margin and a slow start with the larger C_C

## What was seen

The loop-gain testbench, run on the CMFB as it stood (R_C 9 kohm, C_C 2 pF), gave 35.3 degrees of phase margin at ff with the crossover at 33.4 MHz. The loop phase stayed near −140 degrees from 4 MHz up to the crossover, although the compensation zero sat at 8.8 MHz. Doubling C_C alone raised the margin only to 39.7 degrees.

With C_C raised to 12.3 pF, a first start-up run of 400 ns at ss_cold ended with the far-end common mode at 580 mV and pctrl still falling, and the testbench reported it as settled after 63 ns.

## Cause

The common-mode load of pads, package and the 20 cm line, which is open for the common mode at the receiver, adds phase lag above a few MHz, so the loop cannot be closed near 30 MHz. Above the zero the crossover follows the amplifier's gm times R_C, and R_C with the gates of the controlled PMOS tail forms a pole close to the crossover. A larger C_C without a smaller R_C moves neither.

The amplifier slews pctrl from vdd through the whole of C_C after en rises. The common mode sits at 580 mV on the fixed tail until pctrl reaches the level that the controlled tail needs at balance, which is 0.63 V at tt and ff and 0.39 V at ss_cold. The testbench had read a settled value inside its own window and did not check it.

## Fix

R_C went to 3.9 kohm and C_C to 12.3 pF, which puts the zero near 3.3 MHz and the crossover between 10 and 21 MHz. One third of C_C now returns to a node that falls from vdd to vss when en rises, so ccomp starts about vdd/3 below vdd. The start-up transient runs for 1.5 us, and cm_settle_ns reads as failed unless the final common mode lies between 840 and 960 mV with less than 10 mV of overshoot.

| Corner | Phase margin (deg) | Crossover (MHz) | Within 10 mV after en (ns) |
|---|---|---|---|
| tt | 70.9 | 15.6 | 281 |
| ss | 79.2 | 10.2 | 352 |
| ss_cold | 68.8 | 19.3 | 467 |
| ff | 66.1 | 21.5 | 212 |

An extra 0.2 pF on pctrl lowers the margin at ff by about 4 degrees.

## Run

`benches/blocks/cmfb_loop.sp` at ff before the change and at all four corners after it. The R_C and C_C sweep and the extra pctrl load were scratch copies of the same testbench.

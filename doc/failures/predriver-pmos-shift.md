# Pre-driver: PMOS gate level shift over the corners

## What was seen

A resistive shift (I x R from the pre-driver's bias) that puts the PMOS Gm1 gates at 0.2 V at tt puts them near 0.35 V at ss_cold, where tp1 would leave the PMOS tail about 0.08 V above its Vdsat. A PMOS diode (w=4, l=0.5) tried in its place needed more than 1 V at 50 uA and pulled the PMOS gates to 0 V at every corner, with the sinks in triode. A wide NMOS diode with a 0.45 V stage-2 swing then left the PMOS gates with 0.36 V at DC, and the off-side PMOS switch kept 0.40 mA of 1.55 mA at ss.

## Cause

The bias current follows vdd - Vgs, so the resistive shift shrinks at ss_cold while the PMOS switch needs a lower gate there. The NMOS diode's body effect takes about 0.09 V more shift on the high PMOS gate than on the low one.

## Fix

The shift is the Vgs of a w=64, l=0.5 NMOS diode (0.67 V at tt, 0.72 V at ss_cold, 0.63 V at ss), and the stage-2 swing was raised to 0.55 V, which leaves the PMOS gates 0.46 V. With data held at code 15 the off-side PMOS switch now keeps 3.8 % of the on current at ss, 0.7 % at tt and 0.2 % at ss_cold.

## Run

Scratch operating-point deck of pre-driver, output stage, CMFB, DAC, pads and channel with data held, at tt, ss, ss_cold and ff.

The NMOS diode was later replaced by a PMOS diode in its own well, because its level did not follow the PMOS threshold at ff and 125 C (see Pre-driver: PMOS gate level that follows the PMOS threshold).

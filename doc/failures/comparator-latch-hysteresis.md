# Comparator decisions followed the previous state

## What was seen
The resolution comparator in the tail_dac bench returned 1 for every input from +2 mV down to -0.1 mV at tt, and the calibration comparator needed about 35 mV before it changed state. A standalone run showed the whole decision taking about 100 ps.

## Cause
The NAND output latch was driven straight from the StrongARM nodes sa_p and sa_n. Its input capacitance depends on its state, because the lower series device conducts on one side only, so the node on the side that last won carried less load. With a strong clocked tail (4 um, L = 0.15) the decision was over before the input had built up a difference larger than that load imbalance.

## Fix
Each latch node now drives an identical inverter, and the inverters set a NOR latch. The tail was reduced to 1 um at L = 0.5 to lengthen the integration. The standalone deck `/work/runs/tail_dac/tt/cmp.sp` then resolved +-2 mV and +-1 mV correctly, and the bench reports cmp_resolution_mv = 0.1 at all four corners.

# Serialiser: load arrived late at ss_cold

## What was seen

With the first load counter, the settling check at ss_cold read load at 0.26 V and 0.71 V in the middle of ck periods instead of clean levels, and every spare counter reported that it never settled. The main words still loaded correctly. Load rose 366 ps after the ck edge at ss_cold.

## Cause

Load was decoded as nor(q0, q2) and then passed through two inverters, the last one only 1/2 um, into ten cells whose own load inverters were 0.42/0.84 um. Three gate delays after the flop output, with the last one driving about 60 fF, put the load edge in the middle of the period. The settling check sampled at mid-period, so it read the edge itself.

## Fix

State 000 is now decoded by a NAND of the slave nodes q0b and q2b, followed by a single 1.5/3 um driver, and the load inverter in each cell was cut to 0.42/0.42 um. Ck to load is now 339 ps at ss_cold and 242 ps at tt, which leaves about 290 ps after the 169 ps setup time at ss_cold. The settling check now samples load 50 ps before each ck edge, where the cells use it.

## Run

/work/runs/serialiser/ss_cold (earlier run) and /work/runs/serialiser/dbg/dbg.sp.

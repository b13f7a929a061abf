# Serialiser: slow clock to q and long setup with minimum devices

## What was seen

With every device at minimum width, the clock to output delay on d_even was 153 ps at tt and 222 ps at ss and ss_cold, above the 80 to 150 ps that the mux expects. After the slave path was widened, the setup time at ss_cold was 216 ps.

## Cause

The output inverter (0.42/0.84 um) drove 10 fF of mux input through a minimum slave pass gate. Widening the master inverter for clock to q loaded the master node more, and a rising bit reaches that node through two minimum pass gates in series (input select and master gate), which are weak at ss_cold.

## Fix

The master inverter was set to 0.65/1.3 um, the slave pass gate to 0.65 um and the output inverter to 0.84/1.68 um, which gives 118 ps at tt and 162 ps at ss_cold. The select and master pass gates were widened to 0.65 um, which brought the setup time to 109 ps at tt and 169 ps at ss_cold.

## Run

/work/runs/serialiser/tt and /work/runs/serialiser/ss_cold (earlier runs), /work/runs/serialiser/dbg/dbg5.sp.

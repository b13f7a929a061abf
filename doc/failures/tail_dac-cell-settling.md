# DAC cell size and settling

## What was seen
With unit cells of W = 4 um, L = 2 um, the bench read 1.15 mA at code 0 against 1.73 mA at DC, because the bias had not finished starting up. When the same cells were tried again later to improve matching, the DAC needed well over 100 ns to settle after each code change. At tt, code 15 read 2.7 % high 30 ns after the change.

## Cause
The gate node pbias carries 51 cell gates (about 3.6 pF) and is driven only by the 2.65 uA PMOS diode. When a switch closes, the cell drain falls from vdd and its gate charge disturbs pbias by about 2 mV, which then recovers with a time constant of more than 100 ns.

## Fix
The cells are W = 2 um, L = 1 um. The bias settles to 1 % within 370 ns of en at every corner, and the code steps in the bench agree with DC operating points to within 0.5 %. The cost is matching. A 12-sample mismatch check at tt with DC operating points (`/work/runs/tail_dac/mm`) gave a negative step in 3 of 12 samples with these cells and none in 16 samples with the 4 um x 2 um cells.

# Pre-driver stage 2 off side leaking

In an early sizing the off device of stage 2 carried 258 uA at tt, about 9 % of the tail, and the high level of the gate nets sagged with it. The on device sits in triode, so the tail node follows the low output level (0.24 V then), and the stage-1 low level of 0.97 V left the off device only 30 mV below its threshold. The fix was a larger stage-1 swing (0.88 kohm loads, outputs near 0.78 V and 1.33 V) together with a stage-2 low level raised to about 0.45 V, which leaves the off device 150 mV below threshold at tt (22 uA). The DC operating point at tt with data 1 in the scratch deck of /work/runs/predriver/scratch showed it.

A later try with a wider stage-2 pair (40 um instead of 28 um) gave the tail 60 mV more headroom but slowed the tt rise from 318 ps to 336 ps with the output stage as load, so the 28 um pair was kept.

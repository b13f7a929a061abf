# The pads had not settled at the end of the held runs

## Symptom
On the coupled ladder, the lane at tt on commit 9d97048 (`signoff sim signoff/lane.toml lane --corner tt`) read the near-end swing as the mean over bits 190 to 199 of its runs of 200 ones and 200 zeros, and printed a near-end overshoot of 21.04 % against it. The held operating points of the same slice at the same code (commit b8e4869, same command) give 381.75 mV at the pads. Against that swing, the four edges of the run on 9d97048 read 24.96 % at the pads, and the five edges of the shorter sequence on b8e4869 read 24.94 %. The far end agreed within 0.13 % (367.49 mV from the runs, 367.03 mV from the operating points).

## Cause
At the pads the held level creeps down for much longer than at the far end. Read from the waveforms of the run on 9d97048 with the lane's own measurement code, the near-end swing was:

| Bits of the held runs | Far end (mV) | Pads (mV) |
|---|---|---|
| 20 to 30 | 368.85 | 427.97 |
| 50 to 60 | 367.38 | 403.20 |
| 100 to 110 | 367.34 | 396.22 |
| 190 to 199 | 367.49 | 394.03 |

The ladder's impedance rises above 50 ohm as the frequency falls, and the unterminated stage turns that rise into a slow tail at the pads. Eighty nanoseconds into a held run the pads were still 3.2 % above their DC level.

## Fix
The lane bench reads both the far-end and the near-end settled swing from the held operating points, so neither depends on how long a run is held. Near-end overshoot is taken against the pads' DC swing.

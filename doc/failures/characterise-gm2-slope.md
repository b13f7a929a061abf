# Gm2 x R_T read twice too high

## What was seen
The first full run of `benches/characterise.py` at tt printed model_driver.gm2_rt = 1.27, against about 0.65 expected from the design and from the old output stage bench.

## Cause
`model_driver.sp` holds the outputs 10 mV either side of the common mode in each direction, so the differential voltage steps by 40 mV between the two operating points. The slope in `characterise.py` divided by 20 mV.

## Fix
`gm2_rt()` divides by four times the offset, and `tests/test_characterise.py` checks it on a pair of known 6.5 mS slope, which must give 0.65. The tt run then gave 0.637.

## Run
`python3 benches/characterise.py --header /work/runs/headers/tt.spice --out /work/runs/h6/runs/tt` with the model decks.

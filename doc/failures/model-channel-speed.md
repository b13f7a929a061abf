# Model: far end too slow for the logic bench

## What was seen
With the far end evaluated every 10 ps, 1000 PRBS7 bits took 7.3 CPU s, so the logic bench's 200000 bits would have taken about 24 minutes. At the eye bench's 2 ps step, 500 bits took 11.7 CPU s.

## Cause
Icarus spends about 0.4 us on a simple real statement, 2 to 3 us on an indexed real lookup and as much again on each turn of a `for` loop. Every sample walks about ten changes of current in the 8 ns head, so a sample cost about 100 us. The overhead outside the head (tail terms, common mode and the receiver) cost another 30 to 40 us.

## Fix
The receiver now takes the far end once a UI at the peak of the pulse response and holds it, unless a step is asked for. Changes of current and samples fall on the table's 1 ps grid, each change keeps its table offset less its time, the head is walked with `repeat`, the four tail terms are written out, and the common mode is updated at most every 100 ps. 200000 PRBS7 bits now take 19.4 CPU s, and the lane's 860 words at 2 ps take 7.7 CPU s, of which 1.3 s is writing the file.

## Run
`/work/runs/h5/smoke/smoke.sv` and `smoke_off.sv` with the typical parameters (tt), `+bits=2000` to `+bits=200000`.

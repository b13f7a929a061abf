# Channel: loss held in one ladder at the near end

## What was seen
The first coupled ladder held a quarter of the line's delay and all of its loss in ten sections at the ball, followed by one lossless T line. Driven through 50 Ω per leg, its far-end step followed the distributed RLGC line within 0.8 % of the DC level. Driven as the stage drives it, by a current into the pads with 954 fF on each, the far end reached 0.980 of its DC level 1 ns after the first arrival, where the distributed line reaches 0.905, and the worst difference was 7.7 %.

## Cause
A ladder that holds the loss of the whole line in a quarter of its delay has an impedance that departs from 50 Ω at low frequency far more than the line does. With an unterminated source, the reflections from that ladder came back to the pads within 0.7 ns instead of spreading over the line's 2.7 ns round trip, so the low-frequency part of the step arrived early.

## Fix
The line is now five segments, each a two-section ladder with a fifth of the loss followed by a T line of 211 ps. The worst difference from the distributed line fell to 1.7 % under current drive and 1.3 % with 50 Ω sources. The segments repeat every 277 ps, which leaves a ripple of up to 0.47 dB around 2 GHz in the insertion loss against the distributed line, against 0.25 dB before.

## Run
`/work/runs/channel/interleave2.py` and `chunks3.py`, which compare the ladders with a distributed line built from the same skin and dielectric networks.

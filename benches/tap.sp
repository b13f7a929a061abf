* Sign-off tap weight

* TAP 2 (segment B, 5 units) is the smallest weight that leaves 230 mVppd and 0.70 UI at ss.
* make lane CORNER=ss read 224.3 mVppd and 0.71 UI at TAP 1 (commit 3a2d3f2 with this file set to TAP 1)
* and 267.8 mVppd and 0.75 UI at TAP 2 (commit 1ef72df), before the Gm2 pair was resized for TAP 3.
.param tap1_bit=1 tap0_bit=0

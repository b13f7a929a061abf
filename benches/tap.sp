* Sign-off tap weight

* TAP 2 (segment B, 5 units) until the lane at ss picks the smallest weight that meets the eye rows
.param tap1_bit=1 tap0_bit=0

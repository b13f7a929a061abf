* Merge case deck: forty single units against forty merged arrays of four, mismatch on, fixed seed
.include {HEADER}
.subckt one d g s
X0 d g s s sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends one
.subckt four d g s
Xm0 d g s s sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4
.ends four

vbn vbn 0 0.7
vd vd 0 0.9
{INSTANCES}

.control
set num_threads=1
set rndseed=1
op
{PRINTS}
.endc
.end

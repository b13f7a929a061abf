* Probe case: a tail as a schematic writes it and as an extraction renumbers it
.subckt stage_schematic tn1 vbn vss
xtn1 tn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=3 $ three units
xoff tn1 vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends

.subckt stage_drawn tn1 vbn vss
X0 tn1 vbn vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X1 vss vbn tn1 vss sky130_fd_pr__nfet_01v8
+ ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X2 tn1 vbn vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X4 tn1 vss vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
C0 tn1 vss 1.2f
.ends

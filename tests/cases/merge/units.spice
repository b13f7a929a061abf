* Merge case: a tail of three units, one drawn reversed, beside a dummy and a unit of another size
.subckt tail tn1 vbn vss
X0 tn1 vbn vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.5
X1 vss vbn tn1 vss sky130_fd_pr__nfet_01v8
+ ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5
X2 tn1 vbn vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.5
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=104.5 ps=761.6 w=4 l=0.5
X4 tn1 vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X5 tn1 vss sky130_fd_pr__cap_mim_m3_1 l=8.9 w=8.9
C0 tn1 vss 1.2f
.ends tail

* Shift register cell

.subckt shift_cell vdd vss ck ckb load d_par d_ser q

* load complement
* minimum size, drives two pass-gate gates
xn_lb loadb load vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_lb loadb load vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* select parallel or serial input
* 0.65 um pass gates, two in series with the master gate set the setup time
xn_par d_par load m vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp_par d_par loadb m vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xn_ser d_ser loadb m vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp_ser d_ser load m vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* master latch, open while ck is low
* inverter at 0.65/1.3 um to drive the slave gate quickly, which sets clock to q
xn_mg m ckb ma vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp_mg m ck ma vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xn_mi mb ma vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp_mi mb ma vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* master keeper, clocked so that it never fights the pass gate
* minimum size, holds the node only
xp_mk1 mk_p mb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_mk2 ma ckb mk_p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_mk2 ma ck mk_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_mk1 mk_n mb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave latch, open while ck is high
* output inverter at 0.84/1.68 um for the mux input (10 fF and wire)
xn_sg mb ck sa vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp_sg mb ckb sa vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xn_si q sa vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_si q sa vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* slave keeper, minimum size
xp_sk1 sk_p q vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_sk2 sa ck sk_p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_sk2 sa ckb sk_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_sk1 sk_n q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends shift_cell

* Clock buffer

.subckt clock_buffer vdd vss clk_p clk_n ck ckb

* input inverters
* Retune the input and output P/N ratios together. Their rise and fall skews
* cancel across corners, and ck duty moves about 2.5 ps per um of either PMOS.
xn_in_p mid_p clk_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 31 ps mid fall into the output gates at tt
xp_in_p mid_p clk_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=19 nf=2 ad=2.755 as=2.755 pd=19.29 ps=19.29 $ P/N 3.2 matches rise to fall
xn_in_n mid_n clk_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of xn_in_p
xp_in_n mid_n clk_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=19 nf=2 ad=2.755 as=2.755 pd=19.29 ps=19.29 $ mirror of xp_in_p

* mid-node cross-couple
xn_mx_p mid_n mid_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a third of the input drive halves clk_p/clk_n skew
xp_mx_p mid_n mid_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ P/N 3 trips at mid-supply
xn_mx_n mid_p mid_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xn_mx_p
xp_mx_n mid_p mid_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of xp_mx_p

* output drivers
xn_out_p ck mid_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=11 nf=2 ad=1.595 as=1.595 pd=11.29 ps=11.29 $ 40 ps fall into 150 fF at tt, 51 ps at ss
xp_out_p ck mid_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=31 nf=2 ad=4.495 as=4.495 pd=31.29 ps=31.29 $ 43 ps rise at tt, 56 ps at ss_cold
xn_out_n ckb mid_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=11 nf=2 ad=1.595 as=1.595 pd=11.29 ps=11.29 $ mirror of xn_out_p
xp_out_n ckb mid_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=31 nf=2 ad=4.495 as=4.495 pd=31.29 ps=31.29 $ mirror of xp_out_p

.ends clock_buffer

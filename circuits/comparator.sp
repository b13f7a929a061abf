* Clocked comparator

.subckt comparator vdd vss clk inp inn out

* Preamplifier
* The preamplifier runs continuously on about 20 uA and gains 7.6 at tt. Its gain
* divides the latch's offset, and its gates never switch, so the sense filters see
* only what leaks back through its drain overlap.
* about 35 kohm of tail puts its common source near 0.7 V at tt and 0.59 V at ss_cold
xpre_tail pre_common vss vss sky130_fd_pr__res_high_po w=0.35 l=37
* 32 um x 2 um per side (four 8 um fingers), 0.42 mV of threshold sigma per device.
* Fingers are drawn with nf and the total width, because the kit draws one threshold
* shift per instance and m= would give it the area of a single finger.
xpre_p pre_n inp pre_common vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xpre_n pre_p inn pre_common vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
* about 40 kohm loads hold the latch inputs at 1.33 to 1.49 V over the corners
xpre_load_p vdd pre_p vss sky130_fd_pr__res_high_po w=0.5 l=62
xpre_load_n vdd pre_n vss sky130_fd_pr__res_high_po w=0.5 l=62
* wire estimate, preamplifier to latch
cw_pre_p pre_p vss 5f
cw_pre_n pre_n vss 5f

* Clocked tail
* weak tail stretches the integration so the input, not the switching, sets the decision
xtail common clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Input pair
* 8 um x 0.5 um per side in two fingers. Behind the preamplifier its offset counts
* about an eighth, so it is kept small to limit the kick on pre_p and pre_n.
xin_p drain_p pre_p common vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xin_n drain_n pre_n common vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* Cross-coupled latch
* L = 0.4 cuts the latch's threshold mismatch to a third of minimum length, and the
* decision still takes under 1.2 ns at every corner
xlatch_np sa_n sa_p drain_p vss sky130_fd_pr__nfet_01v8 w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatch_nn sa_p sa_n drain_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatch_pp sa_n sa_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatch_pn sa_p sa_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Precharge while clk is low
* 1 um restores every node within 1 ns
xreset_sp sa_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_sn sa_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_dp drain_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_dn drain_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Buffer both latch nodes into equal loads
* The NOR latch loads its inputs differently in each state. Inverters keep that
* load off sa_p and sa_n, where it set decisions of a few mV.
xbuf_sn set sa_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_sp set sa_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_cn clear sa_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_cp clear sa_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Hold the decision in a NOR latch
* minimum-size logic, PMOS doubled for the series stack
xhold_n1 out clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_n2 out out_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_p1 hold_mid clear vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhold_p2 out out_b hold_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xholdb_n1 out_b set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdb_n2 out_b out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdb_p1 holdb_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xholdb_p2 out_b out holdb_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends comparator

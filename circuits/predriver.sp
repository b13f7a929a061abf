* Two-stage pre-driver

.subckt predriver vdd vss en mux_p mux_n gate_np gate_nn gate_pp gate_pn

* enable inverter
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* local bias
* Every tail and sink is mirrored from this one diode, so each I x R product follows vdd - Vgs and not the resistor corner.
xbias_sw bias_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.8 kohm on, a tenth of the bias resistor
xbias_r bias_top bias vss sky130_fd_pr__res_high_po w=1 l=51.3 $ 17 kohm, 52 uA at tt
xbias_d bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one bias unit, Vdsat 0.14 V at 52 uA
xbias_off bias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds every tail off while en is low
cwbias bias vss 5f $ wire estimate

* stage 1 tail and pair
xtail1 tail1 bias vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.3 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96 $ 12 units, 0.66 mA
xin1_p s1n mux_p tail1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ steers the whole tail on the 0.45 V input swing
xin1_n s1p mux_n tail1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* stage 1 loads
* The common resistor lowers the outputs to about 0.78 V and 1.33 V, so they drive stage 2 without followers.
* A mismatch of the two loads offsets the levels, which moves rising and falling crossings apart and makes
* high bits longer or shorter than low ones. At 4 um the heads and body mismatch 2.4 times less than at
* 2 um for 3.6 fF more on each output.
xrc1 vdd c1 vss sky130_fd_pr__res_high_po w=2 l=3.07 $ 0.70 kohm, 0.46 V drop at 0.66 mA
xrl1_p c1 s1p vss sky130_fd_pr__res_high_po w=4 l=9.52 $ 0.88 kohm, 0.56 V swing, 4 um for matching
xrl1_n c1 s1n vss sky130_fd_pr__res_high_po w=4 l=9.52
cws1p s1p vss 3f $ wire estimate
cws1n s1n vss 3f $ wire estimate

* stage 2 tail and pair
xtail2 tail2 bias vss vss sky130_fd_pr__nfet_01v8 w=264 l=0.3 nf=66 ad=76.56 as=76.56 pd=566.28 ps=566.28 $ 66 units, 3.0 mA at tt
xin2_p gate_np s1p tail2 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32 $ steers 3.0 mA on stage 1's 0.55 V swing, kept narrow because its drain cap slows the edges
xin2_n gate_nn s1n tail2 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32
cwtail2 tail2 vss 2f $ wire estimate

* stage 2 loads with the common-mode shift
* The Gm1 gates swing only what steering needs (0.55 V), so tn1 and tp1 stay near their settled levels through an edge.
xrcm2 vdd c2 vss sky130_fd_pr__res_high_po w=8 l=1.4 $ 0.11 kohm, puts the high level near 1.44 V and tn1 near 0.5 V
* The heads' mismatch sets most of these loads' offset, the largest part of the pre-driver's high/low skew.
* At 9 um it is 1.7 times smaller than at 6 um for 2.8 fF more on each Gm1 gate net. The length keeps the
* resistance at ss, where the edges are slowest, because the wider load has less head and so more tempco.
xrl2_p c2 gate_np vss sky130_fd_pr__res_high_po w=9 l=3.6 $ 0.18 kohm, 0.55 V swing at 3.0 mA
xrl2_n c2 gate_nn vss sky130_fd_pr__res_high_po w=9 l=3.6

* PMOS gate level shifts
* The shift is the Vsg of a PMOS diode at the switches' length in its own well, so the PMOS gate levels follow the
* switch threshold, and the off-side switch stays below it by the PMOS swing less the on side's overdrive at every corner.
* The diode passes nearly all of the stage-2 swing at DC, so the coupling capacitor must carry about 95 % of it on the edge,
* or the last part arrives through the diode and sink over a few ns. At ss_cold the low level rests near 0.04 V with the sink in triode.
xds_p gate_pp gate_pp gate_np gate_np sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ near threshold at 45 uA, levels 0.18 and 0.70 V at tt
xcs_p gate_np gate_pp sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4.0 pF, about 20 times the PMOS gate load
xsink_p gate_pp bias vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 45 uA, long channel holds it with the drain down to 0.15 V
xds_n gate_pn gate_pn gate_nn gate_nn sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xcs_n gate_nn gate_pn sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xsink_n gate_pn bias vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* wire estimate, pre-driver to the Gm1 switches (about 100 um)
cwgate_np gate_np vss 10f
cwgate_nn gate_nn vss 10f
cwgate_pp gate_pp vss 10f
cwgate_pn gate_pn vss 10f

* diode wells and capacitor bottom plates, estimated
cwwell_p gate_np vss 10f
cwwell_n gate_nn vss 10f
cwplate_p gate_pp vss 30f
cwplate_n gate_pn vss 30f

.ends predriver

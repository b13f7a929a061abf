* Tap pre-driver

.subckt tap_predriver vdd vss ten tap_p tap_n tgate_np tgate_nn tgate_pp tgate_pn

* enable inverter
xen_n tenb ten vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xen_p tenb ten vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* local bias
* The same diode and resistor as the main pre-driver, so each unit here carries the main pre-driver's unit current.
xbias_sw bias_top tenb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.8 kohm on, a tenth of the bias resistor
xbias_r bias_top bias vss sky130_fd_pr__res_high_po w=1 l=51.3 $ 17 kohm, 52 uA at tt
xbias_d bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one bias unit, Vdsat 0.14 V at 52 uA
xbias_off bias tenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds every tail off while ten is low
cwbias bias vss 5f $ wire estimate

* stage 1 tail and pair
* Stage 1 runs at half the main current, more than stage 2's share, because its pair keeps the main size
* for the input load and its drain and wire capacitance do not shrink with the stage-2 gates.
xtail1 tail1 bias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ 6 units, 0.33 mA
xin1_p s1n tap_p tail1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ the main pre-driver's pair, so tap_p sees the load of mux_p
xin1_n s1p tap_n tail1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* stage 1 loads, the main pre-driver's at half the width and half the current
xrc1 vdd c1 vss sky130_fd_pr__res_high_po w=1 l=3.07 $ 1.4 kohm, 0.46 V drop at 0.33 mA
xrl1_p c1 s1p vss sky130_fd_pr__res_high_po w=1 l=4.16 $ 1.75 kohm, 0.56 V swing
xrl1_n c1 s1n vss sky130_fd_pr__res_high_po w=1 l=4.16
cws1p s1p vss 3f $ wire estimate
cws1n s1n vss 3f $ wire estimate

* stage 2 tail and pair
xtail2 tail2 bias vss vss sky130_fd_pr__nfet_01v8 w=84 l=0.3 nf=21 ad=24.36 as=24.36 pd=180.18 ps=180.18 $ 21 units, 0.95 mA at tt, one over 8/27 of 66 because the 10 fF wire is a larger part of this load
xin2_p tgate_np s1p tail2 vss sky130_fd_pr__nfet_01v8 w=8.9 l=0.15 nf=2 ad=2.581 as=2.581 pd=18.96 ps=18.96 $ the main pair scaled with the tail
xin2_n tgate_nn s1n tail2 vss sky130_fd_pr__nfet_01v8 w=8.9 l=0.15 nf=2 ad=2.581 as=2.581 pd=18.96 ps=18.96
cwtail2 tail2 vss 1f $ wire estimate

* stage 2 loads with the common-mode shift, 3.1 times the main pre-driver's
xrcm2 vdd c2 vss sky130_fd_pr__res_high_po w=4 l=2.99 $ 0.34 kohm, puts the high level near 1.44 V
xrl2_p c2 tgate_np vss sky130_fd_pr__res_high_po w=2 l=2.21 $ 0.56 kohm, 0.55 V swing at 0.95 mA
xrl2_n c2 tgate_nn vss sky130_fd_pr__res_high_po w=2 l=2.21

* PMOS gate level shifts
* The main pre-driver's shift at 21/66 of its width and current, so the levels follow the same switch threshold.
* The capacitor keeps its ratio to the smaller PMOS gate load and must still carry about 95 % of the edge.
xds_p tgate_pp tgate_pp tgate_np tgate_np sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 nf=2 ad=2.958 as=2.958 pd=21.56 ps=21.56 $ near threshold at 14 uA
xcs_p tgate_np tgate_pp sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2 $ 1.27 pF
xsink_p tgate_pp bias vss vss sky130_fd_pr__nfet_01v8 w=2.23 l=1 ad=0.647 as=0.647 pd=5.04 ps=5.04 $ 14 uA, the main sink at 21/66
xds_n tgate_pn tgate_pn tgate_nn tgate_nn sky130_fd_pr__pfet_01v8 w=10.2 l=0.15 nf=2 ad=2.958 as=2.958 pd=21.56 ps=21.56
xcs_n tgate_nn tgate_pn sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2
xsink_n tgate_pn bias vss vss sky130_fd_pr__nfet_01v8 w=2.23 l=1 ad=0.647 as=0.647 pd=5.04 ps=5.04

* wire estimate, pre-driver to the tap switches (about 100 um)
cwgate_np tgate_np vss 10f
cwgate_nn tgate_nn vss 10f
cwgate_pp tgate_pp vss 10f
cwgate_pn tgate_pn vss 10f

* diode wells and capacitor bottom plates, estimated
cwwell_p tgate_np vss 3f
cwwell_n tgate_nn vss 3f
cwplate_p tgate_pp vss 9f
cwplate_n tgate_pn vss 9f

.ends tap_predriver

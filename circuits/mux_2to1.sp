* Half-rate 2:1 mux

.subckt mux_2to1 vdd vss en ck ckb d_even d_odd mux_p mux_n

* Invert enable
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two small gates
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two small gates

* Bias the tail
* The bias resistor and the loads are both res_high_po. The swing I x R_load then follows
* vdd - Vgs of the diode and not the resistor corner.
xbias_sw bias_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 mV drop at 61 uA
xbias_r bias_top vbias vss sky130_fd_pr__res_high_po w=1 l=48 $ 16 kohm, 61 uA at 0.98 V across
xbias_d vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ two tail units, Vgs 0.78 V at 61 uA
xbias_off vbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tail off while en is low

* Select a pair with the clock
* The select devices are wide and the tail works down to a low drain voltage because the
* tail node must drop by about 0.2 V while ck and ckb cross near mid-supply.
xtail tail vbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=20 ad=23.2 as=23.2 pd=171.6 ps=171.6 $ ten times the diode, 0.55 mA with Vdsat 0.15 V
xsel_even src_even ckb tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ half the tail each at a 0.9 V clock crossing
xsel_odd src_odd ck tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ same as even to keep the UIs equal

* Steer the tail with the data
* Keep the data devices small. The source of the idle pair floats up to about 1.2 V and is
* pulled down at every select, which lifts both outputs for a moment and raises the crossing.
xeven_p mux_n even_p src_even vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full-swing gate, 0.55 mA at Vgs 1.4 V with body effect
xeven_n mux_p even_n src_even vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xeven_p
xodd_p mux_n odd_p src_odd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xeven_p
xodd_n mux_p odd_n src_odd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xeven_p

* Load to vdd
xload_p vdd mux_p vss sky130_fd_pr__res_high_po w=2 l=3.8 $ 0.82 kohm, 0.45 V at 0.55 mA
xload_n vdd mux_n vss sky130_fd_pr__res_high_po w=2 l=3.8 $ same as xload_p
cwmux_src_even src_even vss 1f $ wire estimate
cwmux_src_odd src_odd vss 1f $ wire estimate

* Buffer even data
xeb1_n even_n d_even vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on the register output
xeb1_p even_n d_even vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the register output
xeb2_n even_p even_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one 2 um pair gate
xeb2_p even_p even_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one 2 um pair gate

* Latch odd data while ck is high
xlt_n d_odd ckb odd_hold vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes d_odd well within the 400 ps ck low phase
xlt_p d_odd ck odd_hold vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes d_odd well within the 400 ps ck low phase
xlb1_n odd_n odd_hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the keeper and one pair gate
xlb1_p odd_n odd_hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the keeper and one pair gate
xlb2_n odd_p odd_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one 2 um pair gate
xlb2_p odd_p odd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one 2 um pair gate

* Keep the latched bit
xkp1 keep_p odd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clocked off while the gate passes
xkp2 odd_hold ckb keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clocked off while the gate passes
xkn2 odd_hold ck keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clocked off while the gate passes
xkn1 keep_n odd_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clocked off while the gate passes

.ends mux_2to1

* Tail current DAC

.subckt tail_dac vdd vss en dac4 dac3 dac2 dac1 dac0 iref vbn rep_sense ref_sense bias_ok

* Invert enable
* minimum-size logic, static load
xenb_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenb_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Local bias branch
* 1 um keeps the drop under 10 mV at 2.65 uA
xbias_sw bias_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 2.65 uA at tt, one LSB cell, sets the whole DAC scale
xbias_r bias_top nbias vss sky130_fd_pr__res_high_po w=0.35 l=413
* L=4 keeps the fingers out of weak inversion for matching, and seven fingers
* make the half-LSB sink a whole number of them
* Every array repeats its count in mult, which the kit's mismatch divides by and m does not.
xbias_n nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=7 mult=7 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mirror to the PMOS side
* 1:1 with the bias diode
xmir_n pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=7 mult=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one LSB cell, 2.65 uA at about 0.27 V overdrive
xmir_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold everything off when disabled
* minimum size, they only hold static nodes
xoff_nbias nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_pbias pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_vbn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Base current, 18 LSB
xcell_base vbn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=18 mult=18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Invert the code bits
* minimum-size logic, static inputs
xinv0_n dac0_b dac0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv0_p dac0_b dac0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv1_n dac1_b dac1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1_p dac1_b dac1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2_n dac2_b dac2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2_p dac2_b dac2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv3_n dac3_b dac3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3_p dac3_b dac3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv4_n dac4_b dac4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv4_p dac4_b dac4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Binary cells with series switches
* unit cell as the PMOS diode. The 2 um switches drop under 20 mV at the 42 uA MSB.
xcell0 cell0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw0 vbn dac0_b cell0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcell1 cell1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1 vbn dac1_b cell1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcell2 cell2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw2 vbn dac2_b cell2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcell3 cell3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw3 vbn dac3_b cell3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcell4 cell4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw4 vbn dac4_b cell4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Tail unit diode
* one output tail unit; the output stage mirrors 44 of it
xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire estimate
cwvbn vbn vss 5f

* Replica tail, four devices at about 42/35 of one unit each, so 400 uA when the unit carries about 86 uA
* four 3.5 kohm units, 0.35 V at 400 uA puts the comparator inputs near 1.45 V
xrep_r vdd rep_load vss sky130_fd_pr__res_high_po w=2.85 l=29.5 m=4
* same current density as the output stage's Gm1 switch (150 um at 2.5 mA)
xrep_sw rep_load en rep_tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Four devices halve the replica's mismatch against the tail array, which spread the held VOD by
* about 1.3 % (one sigma) at ff, 125 C. The kit's width bins give the 4 um unit about 3 % less current
* per um than this one. 4.5 um rather than 4.65 um raises the unit current by about one DAC step,
* because at ff, 125 C, 1.71 V the off-side Gm2 PMOS takes 9 to 22 mV off the held VOD, which the
* replica can't see. The held VOD at DC on the coupled ladder then sits near 335 mV there and 366 mV at tt.
xrep_tail rep_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 m=4 mult=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
* sixteen copies of a bias finger draw half the replica's LSB, so the replica reads half an LSB high
xrep_half rep_load nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reference load, matched to the replica load
* same w, l and orientation as xrep_r
xref_r vdd iref vss sky130_fd_pr__res_high_po w=2.85 l=29.5

* Filter both sense nodes alike
* Both sides get the same 10 kohm and 0.5 pF, so comparator kickback moves them together
* and has settled well within one comparator period.
xrep_filter rep_load rep_sense vss sky130_fd_pr__res_high_po w=0.35 l=10
xrep_cap rep_sense vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xref_filter iref ref_sense vss sky130_fd_pr__res_high_po w=0.35 l=10
xref_cap ref_sense vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Bias monitor
* full bias-diode copy, 2.65 uA
xok_sink ok_sense nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=7 mult=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak load, under 1.1 uA against the 2.6 uA sink at every corner
xok_load ok_sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum-size output inverter
xok_n bias_ok ok_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xok_p bias_ok ok_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends tail_dac

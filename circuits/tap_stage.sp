* Post-cursor tap stage

.subckt tap_stage vdd vss en tap1 tap0 tgate_np tgate_nn tgate_pp tgate_pn vbn pbias txp txn

* segment enables, minimum gates on static bits
xnaap sega_b tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnabp sega_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnaan sega_b tap0 nanda vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnabn nanda en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinap sega sega_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinan sega sega_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnbap segb_b tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbbp segb_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnban segb_b tap1 nandb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbbn nandb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinbp segb segb_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinbn segb segb_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tap on, either segment
xonap tap_on sega_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xonbp tap_on segb_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xonan tap_on sega_b nandon vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xonbn nandon segb_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffp tap_off tap_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn tap_off tap_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* segment gate switches, as in the output stage
xgna vbn sega vbna vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnaoff vbna sega_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgpan pbias sega pbiasa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpap pbias sega_b pbiasa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgpaoff pbiasa sega vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnb vbn segb vbnb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnboff vbnb segb_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgpbn pbias segb pbiasb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpbp pbias segb_b pbiasb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgpboff pbiasb segb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tails, 3 units on tap0 and 5 on tap1
* the output stage's own tail unit, so the tap current tracks the calibrated unit current
xttpa ttp pbiasa vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 m=3 ad=6.96 as=6.96 pd=49.16 ps=49.16
xttpb ttp pbiasb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 m=5 ad=6.96 as=6.96 pd=49.16 ps=49.16
xttna ttn vbna vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xttnb ttn vbnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steering pair
* The Gm1 switches scaled by 8/27, so at TAP 3 the tap pair runs at the Gm1 switches' current density
* and its gates need the pre-driver levels that Gm1 needs. PMOS wells sit on their own tail node, as in Gm1.
xsp_p txp tgate_pp spp ttp sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=20.88 as=20.88 pd=148.64 ps=148.64
xsp_n txn tgate_pn spn ttp sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=20.88 as=20.88 pd=148.64 ps=148.64
xsn_p txp tgate_np snp vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=5 ad=13.05 as=13.05 pd=92.9 ps=92.9
xsn_n txn tgate_nn snn vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=5 ad=13.05 as=13.05 pd=92.9 ps=92.9

* series enables
* With ten low the tap pre-driver's loads pull both NMOS gates to vdd, and the two NMOS switches then
* join txp to txn through the floating tail node. These switches open both sides at TAP 0.
* Twice the steering switch, so each drops about 10 mV at TAP 3.
xenp_p spp tap_off ttp ttp sky130_fd_pr__pfet_01v8 w=144 l=0.15 nf=16 ad=41.76 as=41.76 pd=297.28 ps=297.28
xenp_n spn tap_off ttp ttp sky130_fd_pr__pfet_01v8 w=144 l=0.15 nf=16 ad=41.76 as=41.76 pd=297.28 ps=297.28
xenn_p snp tap_on ttn vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=10 ad=26.1 as=26.1 pd=185.8 ps=185.8
xenn_n snn tap_on ttn vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=10 ad=26.1 as=26.1 pd=185.8 ps=185.8

* wire estimates
* The stage is placed beside the output stage, about 50 um from txp and txn and from its bias lines.
cwtxp txp vss 8f
cwtxn txn vss 8f
cwvbn vbn vss 5f
cwpbias pbias vss 5f
cwttp ttp vss 3f
cwttn ttn vss 3f

.ends tap_stage

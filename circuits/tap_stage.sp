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
* The series enables close fast and open slowly (wide pull-ups here, a wide pull-down in the
* inverter), so an added unit is never steered into ttp or ttn while the enables hold them open.
xonap tap_on sega_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xonbp tap_on segb_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xonan tap_on sega_b nandon vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xonbn nandon segb_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffp tap_off tap_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn tap_off tap_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* segment switch drivers, as in the output stage
xsnap1 steer_na sega_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnap2 steer_na dump_na vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnan1 steer_na sega_b snanda vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnan2 snanda dump_na vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnap1 dump_na sega vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnap2 dump_na steer_na vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnan1 dump_na sega dnanda vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnan2 dnanda steer_na vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspap1 snora sega vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspap2 steer_pa dump_pa snora vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspan1 steer_pa sega vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspan2 steer_pa dump_pa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdpap1 dnora sega_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdpap2 dump_pa steer_pa dnora vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdpan1 dump_pa sega_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdpan2 dump_pa steer_pa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnbp1 steer_nb segb_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnbp2 steer_nb dump_nb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnbn1 steer_nb segb_b snandb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnbn2 snandb dump_nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnbp1 dump_nb segb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnbp2 dump_nb steer_nb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnbn1 dump_nb segb dnandb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnbn2 dnandb steer_nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspbp1 snorb segb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspbp2 steer_pb dump_pb snorb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspbn1 steer_pb segb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspbn2 steer_pb dump_pb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdpbp1 dnorb segb_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdpbp2 dump_pb steer_pb dnorb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdpbn1 dump_pb segb_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdpbn2 dump_pb steer_pb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tails, 3 units on tap0 and 5 on tap1
* the output stage's own tail unit, so the tap current tracks the calibrated unit current
xttpa ttpa pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 m=3 ad=6.96 as=6.96 pd=49.16 ps=49.16
xttpb ttpb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 m=5 ad=6.96 as=6.96 pd=49.16 ps=49.16
xttna ttna vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xttnb ttnb vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail steering pairs, as in the output stage
* The dumped units draw 1.32 mA at TAP 0, 0.82 mA at TAP 1 and 0.49 mA at TAP 2 at tt.
* Widths a unit are the output stage's. The PMOS switches drop up to 19 mV (ss, -40 C, TAP 1),
* where the tap tail has over 360 mV of room.
xittpa ttpa steer_pa ttp ttp sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=18 ad=52.2 as=52.2 pd=370.4 ps=370.4
xittpb ttpb steer_pb ttp ttp sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=30 ad=87 as=87 pd=617.4 ps=617.4
xittna ttn steer_na ttna vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=6 ad=15.66 as=15.66 pd=111.5 ps=111.5
xittnb ttn steer_nb ttnb vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=9 ad=26.1 as=26.1 pd=185.2 ps=185.2
xdttpa ttpa dump_pa vss vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdttpb ttpb dump_pb vss vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xdttna vdd dump_na ttna vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdttnb vdd dump_nb ttnb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* injection dummies on ttp
* Each dummy's gate rises as its segment's into-tail switch gate falls, so it hands back the channel
* charge that the switch takes from ttp on a write. Without them the far-end common mode fell 11 to
* 24 mV further on a write from TAP 0 to TAP 3.
xcdpa ttp dump_pa ttp ttp sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=18 ad=52.2 as=52.2 pd=370.4 ps=370.4 $ as xittpa
xcdpb ttp dump_pb ttp ttp sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=30 ad=87 as=87 pd=617.4 ps=617.4 $ as xittpb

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

* Slew-controlled output stage

.subckt output_stage vdd vss en gate_np gate_nn gate_pp gate_pn vbn pctrl trim1 trim0 txp txn tap1 tap0 pbias

* enable inverter
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS reference from two tail units
* Two units rather than one halve the time pbias needs to fall across 5 pF of tail gates after en rises.
xref ncopy vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefsw pbias en ncopy vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS unit, about 84 uA with Vsd,sat near 0.18 V at ss_cold
xpdio pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 m=2 ad=6.96 as=6.96 pd=49.16 ps=49.16
* pulls every PMOS tail off while en is low
xpoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink bias for the level shifts
* The sinks run at an eighth of the unit density so they stay saturated with their drains down to about 0.1 V.
xsbp nsink pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsbn nsink nsink vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* Gm1 PMOS tail, fixed and controlled parts
xtp1 tp1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 m=22 ad=6.96 as=6.96 pd=49.16 ps=49.16
* CMFB range 0 to 8 units, about 5 at balance
xtpc tp1 pctrl vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 m=8 ad=6.96 as=6.96 pd=49.16 ps=49.16

* Gm1 switches
* At TAP 3 they carry 32 units and the tails lose 11 to 20 mV of headroom at ss_cold (270 mV left on tp1),
* so they stay at the size drawn for 27 units and the pre-driver load does not grow.
* PMOS switch wells sit on their own tail node to avoid 0.1 V of body effect at ss_cold
* 2.6 mA with the tail 0.18 V above its Vdsat at a 0.17 V gate, ss_cold
xsp1p txp gate_pp tp1 tp1 sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92
xsp1n txn gate_pn tp1 tp1 sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92
* 2.6 mA with the tail drain near 0.42 V at a 1.39 V gate, ss_cold
xsn1p txp gate_np tn1 vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=15 ad=43.5 as=43.5 pd=308.7 ps=308.7
xsn1n txn gate_nn tn1 vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=15 ad=43.5 as=43.5 pd=308.7 ps=308.7

* Gm1 NMOS tail, 27 units
* The stage delivers about 7 % less than the count times the calibrated unit current (tail headroom, switch leakage),
* so 44 units rather than 40 put the far-end VOD with data held at 340 to 354 mV over the corners.
* 27 of 44 is 61.4 % by count. The Gm2 tails sit at lower Vds, so the Gm1 share measures about 62.1 %.
xtn1 tn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=27 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gm2 tails, 17 units each
xtp2 tp2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 m=17 ad=6.96 as=6.96 pd=49.16 ps=49.16
xtn2 tn2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=17 ad=1.16 as=1.16 pd=8.58 ps=8.58

* segment enables
* Each segment is on only while en and its tap bit are both high. Minimum gates, the bits are static.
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

* segment switch drivers
* Cross-coupled NANDs drive the NMOS steering pairs, so their two gates are never low together,
* and cross-coupled NORs drive the PMOS pairs, so theirs are never high together. Through a write
* every added unit's drain therefore has a switch on. Plain sega and sega_b would not do, because
* sega follows sega_b by an inverter delay and both NMOS switches would be off meanwhile.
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

* added units, segment A (tap0)
* 3 units beside the tap's 3, split 2 + 1 to keep the Gm1 and Gm2 tails at 5:3 at TAP 3
xtp1a tp1a pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 m=2 ad=6.96 as=6.96 pd=49.16 ps=49.16
xtn1a tn1a vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp2a tp2a pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16
xtn2a tn2a vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* added units, segment B (tap1)
* 5 units beside the tap's 5, split 3 + 2
xtp1b tp1b pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 m=3 ad=6.96 as=6.96 pd=49.16 ps=49.16
xtn1b tn1b vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp2b tp2b pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 m=2 ad=6.96 as=6.96 pd=49.16 ps=49.16
xtn2b tn2b vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steering pairs, into the tail or into the dump
* The units' gates stay on pbias and vbn, so a write moves no gate charge onto the bias.
* An off unit keeps its current, PMOS units into vss and NMOS units from vdd. At tt this adds
* 1.32 mA at TAP 0, 0.82 mA at TAP 1, 0.49 mA at TAP 2 and none at TAP 3, and as much again in
* the tap stage.
* Into the tail, 60 um a PMOS unit and 18 um an NMOS unit. They drop 11.2 mV at most (PMOS at ss,
* -40 C, 1.71 V) and 9.5 mV at most (NMOS at ss, 125 C, 1.71 V), where the Gm2 NMOS tail has least room.
* The PMOS switches sit in their tail node's well, as the Gm1 switches do.
xitp1a tp1a steer_pa tp1 tp1 sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12 ad=34.8 as=34.8 pd=247 ps=247
xitp2a tp2a steer_pa tp2 tp2 sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=17.4 as=17.4 pd=123.5 ps=123.5
xitp1b tp1b steer_pb tp1 tp1 sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=18 ad=52.2 as=52.2 pd=370.4 ps=370.4
xitp2b tp2b steer_pb tp2 tp2 sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12 ad=34.8 as=34.8 pd=247 ps=247
xitn1a tn1 steer_na tn1a vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
xitn2a tn2 steer_na tn2a vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=5.22 as=5.22 pd=37.16 ps=37.16
xitn1b tn1 steer_nb tn1b vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=6 ad=15.66 as=15.66 pd=111.5 ps=111.5
xitn2b tn2 steer_nb tn2b vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
* Into the dump, 2 um a PMOS unit and 1 um an NMOS unit. Each is a follower from its gate, so an
* off unit's drain sits near its level in the tail and the unit stays saturated (194 mV above
* Vdsat at ss, -40 C, 1.71 V). A wider dump pulls the drain further and moves more charge on a write.
xdtp1a tp1a dump_pa vss vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdtp2a tp2a dump_pa vss vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdtp1b tp1b dump_pb vss vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdtp2b tp2b dump_pb vss vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdtn1a vdd dump_na tn1a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdtn2a vdd dump_na tn2a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtn1b vdd dump_nb tn1b vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdtn2b vdd dump_nb tn2b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gm2 cross-coupled pairs
* Sized for the 20 units of TAP 3 at the current density that 17 units had in 160 and 40 um, so the
* off-side PMOS leak and the NMOS tail headroom hold with the added units. At the original size the
* leak at ff, 125 C, 1.71 V took the held VOD at TAP 2 to 319.9 mV. Gm2 x R_T rises with the wider pair.
xsp2p txp gp2p tp2 tp2 sky130_fd_pr__pfet_01v8 w=190 l=0.15 nf=19 ad=55.1 as=55.1 pd=391.02 ps=391.02
xsp2n txn gp2n tp2 tp2 sky130_fd_pr__pfet_01v8 w=190 l=0.15 nf=19 ad=55.1 as=55.1 pd=391.02 ps=391.02
xsn2p txp gn2p tn2 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
xsn2n txn gn2n tn2 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9

* Delay and level shifts for the txp-leg Gm2 gates (follows txn)
* One PMOS source feeds both shifts and two NMOS sinks of half its size take the current back,
* so R_D carries no DC current and the outputs see no load.
* R_D, 68 ohm. Cut from 79 ohm to take back the wire and well load of the gate diodes, so that tau_D
* and the Gm2 lag stay no longer than before them at every corner.
xrdlyp txn dlyp vss sky130_fd_pr__res_high_po w=5.73 l=1.1 m=2
* 21 uA, split between the NMOS gate shift and the PMOS gate diode
xupp gn2p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 22.6 kohm, about 0.22 V of NMOS gate shift at tt
xrupp gn2p dlyp vss sky130_fd_pr__res_high_po w=0.35 l=21.8
xcupp gn2p dlyp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 17.9 kohm keeps the sink's drain off the delay node
xrdnp dlyp sinkp vss sky130_fd_pr__res_high_po w=0.35 l=17
* 11 uA, one finger of the sink bias diode
xdnp sinkp nsink vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The PMOS gate hangs a PMOS diode's Vsg below the NMOS gate, so its shift below the delay node is
* Vsg less the NMOS shift and follows the switch threshold rather than the resistor corner. The shift
* runs from about 0.08 V at ff, 125 C to 0.63 V at ss_cold. A larger one leaves the off-side Gm2 PMOS
* conducting when hot and puts the diode's sink in triode at ss_cold, a smaller one takes the Gm2 PMOS
* tail out of saturation at 1.71 V and 125 C.
* switch length in its own well on its source, Vsg 0.34 V at ff, 125 C and 0.86 V at ss_cold
xdiop gp2p gp2p gn2p gn2p sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8
* 11 uA, one finger of the sink bias diode, saturated with its drain down to 0.1 V
xdndp gp2p nsink vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The top plate is on the Gm2 gate, so the bottom plate's capacitance loads the delay node, which R_D drives.
xcdnp gp2p dlyp sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Delay and level shifts for the txn-leg Gm2 gates (follows txp)
xrdlyn txp dlyn vss sky130_fd_pr__res_high_po w=5.73 l=1.1 m=2
xupn gn2n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrupn gn2n dlyn vss sky130_fd_pr__res_high_po w=0.35 l=21.8
xcupn gn2n dlyn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrdnn dlyn sinkn vss sky130_fd_pr__res_high_po w=0.35 l=17
xdnn sinkn nsink vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdion gp2n gp2n gn2n gn2n sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8
xdndn gp2n nsink vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcdnn gp2n dlyn sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* C_D trim banks
* trim0 adds about 10 ps and trim1 about 22 ps to tau_D
xct0p dlyp s0p sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9
xst0p s0p trim0 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xct1p dlyp s1p sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
xst1p s1p trim1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xct0n dlyn s0n sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9
xst0n s0n trim0 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xct1n dlyn s1n sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
xst1n s1n trim1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

.ends output_stage

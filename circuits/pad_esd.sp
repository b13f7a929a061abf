* pad with ESD clamps
.subckt pad_esd vdd vss pad

* pad wire estimate, 60 um pad on met5 with its fringe
cwpad pad vss 50f

* clamps to vss, drain junction is the diode
* 84 fF at 0.9 V (0.70 fF per um of drain junction and overlap), 12 x 10 um
* L = 0.5 um keeps off leakage low at 125 C
xclampn pad vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58

* clamps to vdd
* 65 fF at 0.9 V (0.46 fF per um), 14 x 10 um
xclampp pad vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 m=14 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends pad_esd

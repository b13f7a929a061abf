* Output common-mode feedback and window flag

.subckt cmfb vdd vss en txp txn vref_cm cmp_clk pctrl cm_ok

* enable inverter
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* local bias, about 21 uA
xbsw btop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb btop nb vss sky130_fd_pr__res_high_po w=0.35 l=49.2 $ 50 kohm, 21 uA from about 1.05 V at tt
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnboff nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* loop sense divider, 20 kohm a side into gates only
xrsp txp vcms vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrsn txn vcms vss sky130_fd_pr__res_high_po w=0.35 l=19.1

* error amplifier, pctrl rises with the common mode
xat atail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 42 uA, slews pctrl at about 3 V/us through C_C
xa1 amir vcms atail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa2 pctrl vref_cm atail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xam1 amir amir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xam2 pctrl amir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcoff pctrl en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the controlled tail off while en is low

* loop compensation
* The low R_C keeps the crossover near 20 MHz at ff, below the excess phase of the line's common-mode load, and moves its pole with the controlled tail gates away from the crossover. The zero sits near 3.3 MHz.
xrc pctrl ccomp vss sky130_fd_pr__res_high_po w=0.35 l=3 $ 3.9 kohm with its heads
xcc ccomp vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=4 $ 8.2 pF of the 12.3 pF
* The last third of C_C returns to a node that falls from vdd to vss when en rises, so ccomp starts near vdd - vdd/3 and the amplifier need not slew it all the way from vdd.
xcs ccomp cstep sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=2 $ 4.1 pF
xcsp cstep en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsn cstep en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few hundred ohm at most in series with its part of C_C

* window sense divider
* One 20 kohm unit a leg and ten units to vss make vcmw 20/21 of the common mode.
xrwp txp vcmw vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrwn txn vcmw vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrwl1 vcmw wl1 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrwl2 wl1 wl2 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrwl3 wl2 wl3 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrwl4 wl3 wl4 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrwl5 wl4 wl5 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrwl6 wl5 wl6 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrwl7 wl6 wl7 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrwl8 wl7 wl8 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrwl9 wl8 wl9 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrwl10 wl9 vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1

* reference ladder, vref_lo is 19/21 of vref_cm
* The 420 kohm ladder draws 2 uA, so a 1 kohm reference source drops about 2 mV.
xrr1 vref_cm rr1 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrr2 rr1 vref_lo vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrrl1 vref_lo rl1 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrrl2 rl1 rl2 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrrl3 rl2 rl3 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrrl4 rl3 rl4 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrrl5 rl4 rl5 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrrl6 rl5 rl6 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrrl7 rl6 rl7 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrrl8 rl7 rl8 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrrl9 rl8 rl9 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrrl10 rl9 rl10 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrrl11 rl10 rl11 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrrl12 rl11 rl12 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrrl13 rl12 rl13 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrrl14 rl13 rl14 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrrl15 rl14 rl15 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrrl16 rl15 rl16 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrrl17 rl16 rl17 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrrl18 rl17 rl18 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrrl19 rl18 vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1

* high comparator, hi_raw up when vcmw > vref_cm
xht htail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10.5 uA
xh1 hmir vref_cm htail vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 64 um2 a side, so mismatch moves each edge by less than 2 mV rms
xh2 h1o vcmw htail vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhm1 hmir hmir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhm2 h1o hmir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhs hi_raw h1o vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the mirror's W/L on a small gate, so the second stage adds little offset or load
xhk hi_raw nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5.25 uA, the mirror current
xhoff hi_raw en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reads the common mode as bad while en is low

* low comparator, lo_raw up when vcmw < vref_lo
xlt ltail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10.5 uA
xl1 lmir vcmw ltail vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 64 um2 a side, so mismatch moves each edge by less than 2 mV rms
xl2 l1o vref_lo ltail vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlm1 lmir lmir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlm2 l1o lmir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xls lo_raw l1o vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the mirror's W/L on a small gate, so the second stage adds little offset or load
xlk lo_raw nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5.25 uA, the mirror current
xloff lo_raw en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reads the common mode as bad while en is low

* square up both flags
xhip hi_ok hi_raw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhin hi_ok hi_raw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlop lo_ok lo_raw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlon lo_ok lo_raw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* combine, cm_bad high outside the window
xbp1 cm_bad hi_ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp2 cm_bad lo_ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn1 cm_bad hi_ok bmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2 bmid lo_ok vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* local clock phases
xc1p clkb cmp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1n clkb cmp_clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc2p clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2n clki clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* master latch, transparent while cmp_clk is low
xm1n cm_bad clkb m1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1p cm_bad clki m1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2p m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2n m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3p m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3n m3 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4n m3 clki m1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4p m3 clkb m1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slave latch, transparent while cmp_clk is high
xs1n m2 clki s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1p m2 clkb s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3p s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4n s3 clkb s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4p s3 clki s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output, cm_ok is the sampled cm_bad inverted
xop cm_ok s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon cm_ok s2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends cmfb

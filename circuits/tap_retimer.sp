* Post-cursor tap retimer

.subckt tap_retimer vdd vss en ck ckb d_even d_odd tap_p tap_n ten

* Buffer the tap enable
* ten follows en alone, so the retimer and the tap pre-driver run at every weight and a write from
* TAP 0 starts nothing. This costs about 2 mA at TAP 0 with the tap pre-driver, against the 40 ns
* that the pre-driver's PMOS gate levels took to settle after a start.
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static gate
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static gate
xte_n ten enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static gate
xte_p ten enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static gate, drives the tap pre-driver
xtb_n tenb ten vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives the bias switches
xtb_p tenb ten vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, drives the bias switches

* Bias the tail
* A copy of the main mux's bias, so the swing and crossing follow it at every corner.
xbias_sw bias_top tenb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 mV drop at 61 uA
xbias_r bias_top vbias vss sky130_fd_pr__res_high_po w=1 l=48 $ 16 kohm, 61 uA at 0.98 V across
xbias_d vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ two tail units, Vgs 0.78 V at 61 uA
xbias_off vbias tenb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tail off while ten is low

* Select a pair with the clock
xtail tail vbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=20 ad=23.2 as=23.2 pd=171.6 ps=171.6 $ ten times the diode, 0.55 mA as in the main mux
xsel_low src_low ckb tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ same select as the main mux, so the crossings line up
xsel_high src_high ck tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ same as xsel_low

* Steer the tail with the previous bit
* While ck is low the pair shows the odd bit held from the ck rise before, and while ck is high the even
* bit latched at that rise. Each true bit pulls tap_p down, so the output is the previous bit inverted.
xlow_p tap_p odd_t src_low vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the main mux's pair
xlow_n tap_n odd_c src_low vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the main mux's pair
xhigh_p tap_p even_t src_high vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the main mux's pair
xhigh_n tap_n even_c src_high vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the main mux's pair

* Load to vdd
xload_p vdd tap_p vss sky130_fd_pr__res_high_po w=2 l=3.8 $ 0.82 kohm, 0.45 V at 0.55 mA
xload_n vdd tap_n vss sky130_fd_pr__res_high_po w=2 l=3.8 $ same as xload_p
cwsrc_low src_low vss 1f $ wire estimate
cwsrc_high src_high vss 1f $ wire estimate

* Gate the data inputs with ten
* The NAND gates hold every latch still while ten is low, and the data nets see only two small gates.
xeg_n1 even_in d_even even_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series, drive one 0.5 um pass gate
xeg_n2 even_mid ten vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series with xeg_n1
xeg_p1 even_in ten vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static gate
xeg_p2 even_in d_even vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeps the d_even load small
xog_n1 odd_in d_odd odd_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as the even gate
xog_n2 odd_mid ten vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series with xog_n1
xog_p1 odd_in ten vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the even gate
xog_p2 odd_in d_odd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the even gate

* Latch even data while ck is high
xel_n even_in ckb even_hold vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the main mux's odd latch
xel_p even_in ck even_hold vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the main mux's odd latch
xeb1_n even_t even_hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the keeper and one pair gate
xeb1_p even_t even_hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the keeper and one pair gate
xeb2_n even_c even_t vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one 2 um pair gate
xeb2_p even_c even_t vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one 2 um pair gate
xek_p1 even_keep_p even_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clocked off while the gate passes
xek_p2 even_hold ckb even_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clocked off while the gate passes
xek_n2 even_hold ck even_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clocked off while the gate passes
xek_n1 even_keep_n even_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clocked off while the gate passes

* Hold odd data from one ck rise to the next, master open while ck is low
xom_n odd_in ckb odd_master vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes within the 400 ps ck low phase
xom_p odd_in ck odd_master vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes within the 400 ps ck low phase
xomb_n odd_mb odd_master vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the keeper and the slave gate
xomb_p odd_mb odd_master vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the keeper and the slave gate
xmk_p1 odd_mk_p odd_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clocked off while the gate passes
xmk_p2 odd_master ckb odd_mk_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clocked off while the gate passes
xmk_n2 odd_master ck odd_mk_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clocked off while the gate passes
xmk_n1 odd_mk_n odd_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clocked off while the gate passes

* Slave open while ck is high
xos_n odd_mb ck odd_slave vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes well before ck falls
xos_p odd_mb ckb odd_slave vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes well before ck falls
xob1_n odd_c odd_slave vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the keeper and one pair gate
xob1_p odd_c odd_slave vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the keeper and one pair gate
xob2_n odd_t odd_c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one 2 um pair gate
xob2_p odd_t odd_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one 2 um pair gate
xsk_p1 odd_sk_p odd_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clocked off while the gate passes
xsk_p2 odd_slave ck odd_sk_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clocked off while the gate passes
xsk_n2 odd_slave ckb odd_sk_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clocked off while the gate passes
xsk_n1 odd_sk_n odd_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clocked off while the gate passes

.ends tap_retimer

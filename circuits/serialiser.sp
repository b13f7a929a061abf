* Serialiser

.subckt serialiser vdd vss ck ckb data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 d_even d_odd clk_word

* load and word clock
xcount vdd vss ck ckb load clk_word load_counter

* even register, e0 drives the mux
xe0 vdd vss ck ckb load data0 q_e1 d_even shift_cell
xe1 vdd vss ck ckb load data2 q_e2 q_e1 shift_cell
xe2 vdd vss ck ckb load data4 q_e3 q_e2 shift_cell
xe3 vdd vss ck ckb load data6 q_e4 q_e3 shift_cell
xe4 vdd vss ck ckb load data8 vss q_e4 shift_cell

* odd register, o0 drives the mux
xo0 vdd vss ck ckb load data1 q_o1 d_odd shift_cell
xo1 vdd vss ck ckb load data3 q_o2 q_o1 shift_cell
xo2 vdd vss ck ckb load data5 q_o3 q_o2 shift_cell
xo3 vdd vss ck ckb load data7 q_o4 q_o3 shift_cell
xo4 vdd vss ck ckb load data9 vss q_o4 shift_cell

* wire estimate, load and clocks span thirteen flops (about 120 um)
cwload load vss 12f
cwck ck vss 12f
cwckb ckb vss 12f

.ends serialiser

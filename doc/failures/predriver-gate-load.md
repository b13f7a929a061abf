# Pre-driver edges with the real output stage

The pre-driver was sized for 0.15 pF on each gate net. With circuits/output_stage.sp as the load, the charge per volt into the PMOS Gm1 gates is 0.20 pF at tt and 0.21 pF at ss (the NMOS gates take 0.15 pF). The 10-90 % edges therefore grow from 272 ps to 322 ps at tt and from 317 ps to 400 ps at ss, and the residue one UI after an edge grows from 2.8 % to 7.3 % at ss. This is not fixed. A stage-2 tail of 76 units with 0.28 kohm loads brings the ss edge to 346 ps, but the block then draws 4.12 mA at tt, which is over its 4 mA budget. Narrower PMOS Gm1 switches in the output stage would fix it without more current. The committed testbench benches/blocks/predriver.sp at ss shows it.

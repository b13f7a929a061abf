* Probe case deck
.include {HEADER}
.include {NETLIST}

* three units in each form, tail node held by a source that reads their sum
vdd vdd 0 1.8
vbn vbn 0 0.8
vtn_a tn_a 0 0.4
vtn_b tn_b 0 0.4
xa tn_a vbn 0 stage_schematic
xb tn_b vbn 0 stage_drawn

.control
set num_threads=1
op
let probe_a = {id:xa:tn1:vbn:vss}
let probe_b = {id:xb:tn1:vbn:vss}
let source_a = -i(vtn_a)
let source_b = -i(vtn_b)
let vdsat_b = {vdsat:xb:tn1:vbn:vss}
echo probe_a = $&probe_a
echo probe_b = $&probe_b
echo source_a = $&source_a
echo source_b = $&source_b
echo vdsat_b = $&vdsat_b
.endc
.end

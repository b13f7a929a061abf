* The cells of bench lane
* output_stage, extracted by the project
.subckt output_stage a b
.ends
* cmfb, extracted by the project
.subckt cmfb a b
.ends

* Small template
.include {HEADER}
.include {NETLIST}
.include {ROOT}/benches/channel.sp
.end

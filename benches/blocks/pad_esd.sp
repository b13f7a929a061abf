* pad_esd capacitance and leakage
.include {HEADER}
.include {NETLIST}

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* pad held at 0.9 V through 50 ohm
vdrive drive 0 dc 0.9 ac 1
rdrive drive pad 50
xpad vdd vss pad pad_esd

.control
set num_threads=1

* find the leakage at 0.9 V
echo "pad_esd: operating point"
let op_ran = 0
op
let op_ran = length(v(pad))
if op_ran gt 0
  let leak_pad_na = -i(vdrive) * 1e9
  let leak_vss_na = i(vground) * 1e9
  let leak_vdd_na = -i(vsupply) * 1e9
  echo "leak_pad_na = $&leak_pad_na"
  echo "leak_vss_na = $&leak_vss_na"
  echo "leak_vdd_na = $&leak_vdd_na"
else
  echo "leak_pad_na = failed"
  echo "leak_vss_na = failed"
  echo "leak_vdd_na = failed"
end

* find the capacitance at 100 MHz
echo "pad_esd: small signal at 100 MHz"
let ac_ran = 0
ac lin 1 100meg 100meg
let ac_ran = length(frequency)
if ac_ran gt 0
  let admittance = -i(vdrive) / v(pad)
  let cpad_ff = imag(admittance) / (2 * pi * 100e6) * 1e15
  echo "cpad_ff = $&cpad_ff"
else
  echo "cpad_ff = failed"
end
.endc

.end

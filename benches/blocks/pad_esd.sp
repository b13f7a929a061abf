* pad_esd capacitance and leakage
.include corner.spice
.include circuits/pad_esd.sp

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* pad held at 0.9 V through 50 ohm
vdrive drive 0 dc 0.9 ac 1
rdrive drive pad 50
xpad vdd vss pad pad_esd

.control
set num_threads=1

* leakage at 0.9 V
op
let leak_pad_na = -i(vdrive)*1e9
let leak_vss_na = i(vground)*1e9
let leak_vdd_na = -i(vsupply)*1e9
echo "pad_esd.leak_pad_na = $&leak_pad_na"
echo "pad_esd.leak_vss_na = $&leak_vss_na"
echo "pad_esd.leak_vdd_na = $&leak_vdd_na"

* capacitance at 100 MHz
ac lin 1 100meg 100meg
let admittance = -i(vdrive)/v(pad)
let cpad_ff = imag(admittance)/(2*pi*100e6)*1e15
echo "pad_esd.cpad_ff = $&cpad_ff"
.endc
.end

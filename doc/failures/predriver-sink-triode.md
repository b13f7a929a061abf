# Pre-driver level-shift sinks leaving saturation

With sinks built from the 4/0.3 um bias unit and the PMOS gate low level near 0.13 V, the sink on the low side dropped out of saturation (87 uA against 125 uA on the high side at tt). The shift then depended on the data, and the PMOS gate levels drifted by 30 mV to 80 mV during a 1 us run of ones, because the bypass capacitor recharged to the new shift. The sinks were changed to a single long device (7/1 um, 50 uA) and the PMOS low level was raised to about 0.25 V, which cut the drift to about 20 mV, in the direction that widens the levels. Note that a 13/1 um sink at the same gate voltage drew 95 uA rather than the 50 uA expected from the W/L ratio, so the long device was sized by simulation. The scratch deck at tt and ff in /work/runs/predriver/scratch showed both effects.

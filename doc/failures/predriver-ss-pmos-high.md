# Pre-driver PMOS high level at ss

The first complete sizing met every level at tt, ss_cold and ff, but at ss (1.71 V, 125 C) the PMOS gate high level was 1.055 V, below the 1.1 V limit. All level drops scale with vdd - Vgs of the bias diode, and that difference grows at 125 C, so every level sits about 50 mV lower at ss than at ss_cold while the supply is the same. The fix was a stage-2 swing of about 1.0 V at tt (3.0 mA into 0.35 kohm) and a centre for the PMOS levels near 0.73 V, which leaves at least 40 mV on every settled level at all four corners. The scratch deck at ss in /work/runs/predriver/scratch showed the failure.

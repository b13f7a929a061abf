# mux_2to1: tail current collapses at the clock crossing

## What was seen

The first mux at tt gave a crossing level (vcross_v) of 1.76 V instead of about 1.58 V, and 20-80 % differential edges of 168 ps (rise) and 172 ps (fall). Both outputs rose towards vdd at every select. During each clock crossing the tail node fell to 0.03 V and the supply current dropped from 0.55 mA to 0.15 mA. That version had a tail of ten units (W = 40 um, L = 0.5 um), select devices of W = 3 um, data devices of W = 4 um, and bench clock inverters (W = 2/4 um into 100 fF) with 10-90 % edges of about 150 ps.

## Cause

Full-swing clocks cross near mid-supply, where neither select device is far above threshold. The tail node must then drop well below its 0.3 to 0.5 V resting level before the select pair conducts. The tail drain capacitance supplies the tail current while that node moves, so the outputs lose their current. The source of the idle data pair also floats up to about 1.2 V, and it must be discharged through the select device before the new pair takes current. Slow bench clocks stretched the whole window.

## Fix

The tail was rebuilt as 20 units (W = 80 um, L = 0.5 um) driven from a two-unit diode, so that it stays saturated down to about 0.15 V. The select devices were widened to 10 um and the data devices reduced to 2 um, which leaves less charge on the idle source node. The bench clock inverters were resized to 4/12 um, which gives edges close to those of the clock buffer. With 33 fF on each output the tt edges are now 51 ps and 53 ps and vcross_v is 1.61 V. With circuits/predriver.sp as the load they are 39 ps and 40 ps, and vcross_v is 1.64 V. The remaining lift of 40 to 60 mV above the midpoint is common to both outputs, so the pre-driver pair rejects it.

## Run

/work/runs/mux/tt (first runs of benches/blocks/mux_2to1.sp), then /work/runs/mux/try_tt for the size comparison.

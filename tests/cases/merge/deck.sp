* Merge case deck: the drawn tail and its merge, each held by a source that reads its current
.include {HEADER}
.include {UNITS}
.include {MERGED}

vbn vbn 0 0.8
vtn_units tn_units 0 0.4
vtn_merged tn_merged 0 0.4
xunits tn_units vbn 0 tail
xmerged tn_merged vbn 0 tail_merged

.control
set num_threads=1
op
let units = -i(vtn_units)
let merged = -i(vtn_merged)
echo units = $&units
echo merged = $&merged
.endc
.end

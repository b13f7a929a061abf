# CMFB window: short common-mode excursions pass the watch

## What was seen

In the TAP write deck the far-end common mode left the 840 to 960 mV band for 34 to 60 ns in all at every corner, with single excursions down to 668 mV and up to 1030 mV, and yet cm_ok read high at all 16 cmp_clk samples and the unlatched flag (cm_bad inside the CMFB) never rose. cmp_clk ran at one pulse every 8 ns, so the watch was sampled far more often than the sequencer samples it in ready.

A run at ff_cold_1v89_high with the window's inner nodes saved showed why. Between 104 and 110 ns, after the 0 to 3 write, the pads' common mode fell to 650 to 727 mV, which is well under the lower window edge of about 855 mV.

| Time (ns) | Pads' common mode (mV) | vcmw (mV) | vref_lo (mV) | l1o (V) | lo_raw (V) |
|---|---|---|---|---|---|
| 8 to 16, before the writes | 885 to 912 | 857 | 813 | 1.85 | 0 |
| 104 to 106 | 670 to 723 | 745 to 782 | 775 | 1.85 | 0 |
| 106 to 108 | 650 to 727 | 721 to 745 | 768 | 1.83 | 0 |
| 108 to 110 | 678 to 764 | 711 to 721 | 769 | 1.81 | 0 |
| 80 to 82, after a write to 0 | 947 to 1002 | 882 to 899 | 843 | 1.53 | 0 |

## Cause

Three things keep the window from seeing an excursion of 10 to 20 ns:

- vcmw is the tap of a divider with about 9.5 kohm at the node and both window pairs' 64 um² gates on it, so it follows the pads' common mode with a lag of some nanoseconds.
- vref_lo sits in the 420 kohm reference ladder, about 36 kohm at the node, and carries the low pair's other 64 um² gate. When vcmw falls, the pair's common source falls with it and pulls vref_lo along through the gate capacitance, so the low threshold follows the excursion. It moved from 813 mV to 768 mV as the common mode fell, and up to 846 mV after a write to 0.
- Each comparator runs on 10.5 uA into mirror gates of 64 um² a side, so its first stage needs tens of nanoseconds to swing. l1o fell no lower than 1.38 V in the whole run, even after the common mode had stayed low for most of the 40 ns from 36 ns, and lo_raw never rose.

The watch therefore reports a common mode that stays out for tens of nanoseconds, as the bring-up needs, but not the excursions that a TAP write makes on the stage as it is.

## Fix

None here, because the CMFB is not changed on this branch. The TAP write bench reads the common mode at the far end from the waveform, so its common-mode rows do not rest on the watch, and its cm_ok row holds only what the sequencer would read. A watch that must see such excursions would need a reference that the pair cannot pull (vref_lo buffered, or a ladder of lower resistance) and a faster first stage.

## Runs

The deck of commit 406aa1c rendered at ff_cold_1v89_high and run alone in ngspice, with v(txp), v(txn), v(xcm.vcmw), v(xcm.vref_lo), v(vref_cm), v(xcm.lmir), v(xcm.l1o), v(xcm.lo_raw), v(xcm.hi_raw) and v(pctrl) added to its saves. The extracted CMFB and output stage (merged) were simulated. The cm_ok counts come from `signoff sim signoff/lane.toml tapwrite --corner C` at tt, ss, ss_cold and ff and `signoff sim signoff/crossed.toml tapwrite --corner C` at ss_cold_1v71_low and ff_cold_1v89_high on the same commit.

# Output stage: a TAP write moved charge onto pbias and vbn

## What was seen

Design review RV16 found that a TAP write in ready, with PRBS7 running, upsets the bias. A write from TAP 0 to TAP 2 at ff, −40 °C, 1.89 V with high passives lifted pbias by 111 mV and dropped vbn by 60 mV, and the far-end common mode fell to 741 mV and stayed outside 0.90 V ±60 mV for tens of ns.

A transient of the output stage deck's setup on the schematic of 008bcf9 showed the same: pbias rose from 626.0 to 736.6 mV, vbn fell from 896.4 to 818.9 mV, the far-end common mode fell to 741.5 mV and the near-end common mode to 720.7 mV. The smallest far-end sample fell from 147 to 65 mV.

## Cause

Each segment (A on tap0, B on tap1) was switched at its tail gates. An off segment parked its PMOS gates (pbiasa, pbiasb) at vdd and its NMOS gates (vbna, vbnb) at vss, so a write shared the charge of those gates with pbias and vbn. The output current moves with the bias until it recovers, and the CMFB (about 3 V/µs) cannot follow the common-mode error that results. The premise that a whole-unit write moves nothing holds only once everything has settled.

## Fix

Every added main unit and every tap unit now keeps its gate on pbias or vbn. Its drain goes through a steering pair of the unit's own type, either into its tail node or into a dump: PMOS units into vss, NMOS units from vdd. The dump switch is a narrow follower of its gate, so an off unit's drain sits close to its level in the tail, the unit stays saturated, and a write moves the drain by a few hundred mV at most. Cross-coupled NAND gates drive the NMOS pairs and cross-coupled NOR gates drive the PMOS pairs, so the two gates of a pair are never both off. A plain sega and sega_b would leave both NMOS switches off for an inverter delay.

| Switch | Width a unit | Worst drop (mV) | Where |
|---|---|---|---|
| PMOS into tp1, tp2 (well on the tail node) | 60 um | 11.2 | ss_cold_1v71_low, TAP 1 |
| NMOS into tn1, tn2 | 18 um | 9.5 | ss_hot_1v71_low, TAP 1 |
| PMOS into ttp (well on ttp) | 60 um | 18.9 | ss_cold, TAP 1 |
| NMOS into ttn | 18 um | 12.0 | ss_hot_1v71_low, TAP 1 |
| PMOS dump to vss (well on vdd) | 2 um | | |
| NMOS dump from vdd | 1 um | | |

The tap stage's series enables stay, and their drivers were made asymmetric (tap_on pull-ups and the tap_off pull-down 4 um), so they close before a segment is steered in and open after it is dumped (doc/failures/tap_stage-series-enable-order.md).

The fix costs current, because an off unit keeps running. At tt the stage and the tap each draw this much more, about 0.71 pJ/bit at TAP 2 for both:

| TAP | i_stage_ma before / after | i_tap_ma before / after | Added current (mA) |
|---|---|---|---|
| 0 | 3.858 / 5.173 | 0.000 / 1.316 | 2.63 |
| 1 | 4.112 / 4.934 | 0.242 / 1.064 | 1.64 |
| 2 | 4.281 / 4.773 | 0.401 / 0.894 | 0.99 |
| 3 | 4.536 / 4.535 | 0.637 / 0.637 | 0.00 |

The whole lane at tt on the schematic confirms it. The energy rose from 8.991 to 9.700 pJ/bit, under the 10 pJ/bit stretch bar, with the output stage going from 3.071 to 3.425 pJ/bit and the tap stage from 0.287 to 0.641 pJ/bit. The inner eye fell from 369.0 to 364.9 mVppd, the width stayed at 0.87 UI, and the overshoot went from 2.16 to 2.02 %.

A dump that passed each off PMOS unit's current straight into an off NMOS unit would cost half as much. It was not taken, because the two units' currents differ by a few percent, so one of them would sit in triode at a drain level set by mismatch, and a write would move that drain by up to a volt.

## Through a write

The write transient holds the output stage deck's blocks (pre-driver, output stage, tap pre-driver, tap stage, CMFB, tail DAC, pads and channel) at the deck's DAC code. PRBS7 runs at 2.5 Gb/s from the mux's 820 Ω loads, and at 20 ns tap1, tap0 and ten step with 100 ps edges through 2 kΩ. The run lasts 80 ns with steps of at most 10 ps. Levels are in mV. "Before" is the mean over the 10 ns ahead of the write, and the far-end sample is the smallest of the bits after the write at the phase that is best before it.

| Corner | Write | Circuit | pbias before / max | vbn before / min | Far-end CM min | Near-end CM min | Smallest far-end sample |
|---|---|---|---|---|---|---|---|
| ff_cold_1v89_high | 0 to 2 | before | 626.0 / 736.6 | 896.4 / 818.9 | 741.5 | 720.7 | 65.4 |
| ff_cold_1v89_high | 0 to 2 | after | 626.0 / 628.6 | 896.4 / 890.6 | 853.2 | 844.7 | 129.4 |
| ff_cold_1v89_high | 1 to 2 | before | 626.0 / 736.7 | 896.4 / 818.1 | 752.0 | 738.9 | 87.4 |
| ff_cold_1v89_high | 1 to 2 | after | 626.0 / 627.6 | 896.4 / 890.9 | 868.7 | 870.2 | 177.6 |
| ff_cold_1v89_high | 2 to 0 | before | 626.0 / 627.8 | 896.4 / 890.0 | 891.3 | 877.1 | |
| ff_cold_1v89_high | 2 to 0 | after | 626.0 / 627.2 | 896.4 / 891.3 | 883.3 | 877.2 | |
| ff | 0 to 2 | before | 626.5 / 737.4 | 895.7 / 818.1 | 745.1 | 724.9 | 82.7 |
| ff | 0 to 2 | after | 626.5 / 629.0 | 895.7 / 890.5 | 854.7 | 844.6 | 152.7 |
| ss_cold_1v71_low | 0 to 2 | before | 414.4 / 512.1 | 942.0 / 887.3 | 795.0 | 796.5 | 85.6 |
| ss_cold_1v71_low | 0 to 2 | after | 414.4 / 418.8 | 942.0 / 936.3 | 845.5 | 844.0 | 156.0 |
| ss_cold_1v71_low | 1 to 2 | before | 414.4 / 512.1 | 942.0 / 886.8 | 811.6 | 808.0 | 91.0 |
| ss_cold_1v71_low | 1 to 2 | after | 414.4 / 415.6 | 942.0 / 937.2 | 876.8 | 874.7 | 183.3 |

pbias now moves by 4.4 mV at most and vbn by 5.8 mV at most, against 111 and 78 mV before, and no run gave a bit error. Every steered unit kept at least 87.7 % of its settled current through every write (the Gm2 NMOS units of segment B at ss_cold_1v71_low, 2 to 0), so no unit's drain is left open.

## Held figures

The held figures do not move. On the schematic at every corner run and every weight, the held far-end VOD changed by 0.16 mV at most (324.6 to 324.5 mV at ff_hot_1v71_low, TAP 2, the thinnest), the Gm1 share of the main tail by 0.01 %, Gm2·R_T by 0.0003, every main tail headroom by 0.5 mV, and the off-side Gm2 PMOS current by 0.4 µA at most (158.4 to 158.8 µA at ff_hot_1v71_low, TAP 3). The DAC code is the same at every weight. The tap tail headroom now includes the steering switch and fell by 3 to 19 mV. An added unit sits one switch drop beyond its tail node, and the thinnest is the Gm2 NMOS unit at ss_hot_1v71_low, TAP 3, with 23.0 mV above Vdsat (29.6 mV for the tail itself). An off unit keeps at least 194 mV above Vdsat (ss_cold_1v71_low, TAP 0).

The larger switches load tp1, tn1, tp2 and tn2. At TAP 2 the Gm1 current peak against the held current rose by 1 to 2 % (1.212 to 1.227 at tt, 1.280 to 1.308 at ff_cold_1v89_high), the tp1 excursion fell (108 to 100 mV at tt), and the deck's pad overshoot fell slightly at every corner (45.3 to 42.0 % at ff).

## What is still open

The far-end common mode still dips by 16 to 57 mV on a write, against the 20 mV that RV16 asks for, and the near-end common mode, which the cm_ok window watches, falls by up to 58 mV on a write from TAP 0, past the window's edge near −46 mV. Expect the TAP write bench to see it. Two effects remain, and both are outside the bias:

1. The added PMOS and NMOS units differ by a few percent (30 to 45 µA in all at TAP 2 at ff_cold_1v89_high), so a write steps the output's common-mode current and the CMFB takes about 20 ns to absorb it. A 1 to 2 write, with the tap pre-driver already running, shows mostly this (31 mV at ff_cold_1v89_high, 25 mV at ss_cold_1v71_low).
2. On a write from TAP 0, ten turns on the tap pre-driver, whose PMOS gate levels are still settling 40 ns later, because 14 µA charges each 1.27 pF level-shift capacitor. The tap's PMOS half conducts less meanwhile, and at ss_cold_1v71_low segment B's PMOS units fell to 230 of 370 µA between 20 and 60 ns after a write from TAP 0.

## Runs

The deck figures come from `LANE_BLOCKS=output_stage signoff sim signoff/lane.toml model --corner CORNER --schematic` at tt, ss, ss_cold and ff and `signoff sim signoff/crossed.toml stage --corner CORNER --schematic` at ff_hot_1v71_low, ss_hot_1v71_low, ss_cold_1v71_low and ff_cold_1v89_high. The "before" figures were run on 008bcf9 and the "after" figures on 748f2fe. All of them are from the schematic, because the drawn output stage still has the gate switches. The lane figures come from `signoff sim signoff/lane.toml lane --corner tt --schematic`, on the circuits of 008bcf9 and on 748f2fe. The write transients are a scratch deck, not committed, run with ngspice on the circuits of 008bcf9 and 748f2fe. The off units' headroom comes from an operating point of the same deck on the output stage of f893abe, which 748f2fe does not change.

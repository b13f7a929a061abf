# Output stage: the TAP write bench before and after drain steering

## What was seen

The TAP write deck (`benches/blocks/tap_write.sp`) starts PRBS7 from an operating point at TAP 0 and writes the weights 1, 2, 3, 0, 3 and 0 at 16 ns and every 20 ns after, with the CMFB loop and its watch running. At every corner that was run, the far-end common mode left the 840 to 960 mV band after the writes, for 5 to 16 ns after a single write and 34 to 60 ns over the whole run. pbias rose by up to 184 mV when segments were switched in, and vbn fell by up to 97 mV. No bit was wrong, but the smallest far-end sample fell from 120 mV before the writes to 41 mV after the 0 to 3 write at ff_cold_1v89_high. cm_ok read high at every sample (see `cmfb-window-short-excursion.md`).

The writes are 0 to 1, 1 to 2, 2 to 3, 3 to 0, 0 to 3 and 3 to 0, in that order. The register's tap0 bit switches 40 ps ahead of tap1, so the 1 to 2 write passes through 0, the 3 to 0 writes through 2 and the 0 to 3 write through 1. The excursion is the largest departure of the common mode at the bit centres from its mean over the 20 bits before the write, up to the next write.

| Corner | Code | Settled common mode (mV) | Excursion at writes 1 to 6 (mV) | Range through the writes (mV) | Outside 840 to 960 mV at writes 1 to 6 (ns) |
|---|---|---|---|---|---|
| tt | 14 | 903.9 | 125 / 84 / 100 / 116 / 244 / 163 | 711 to 1012 | 11.6 / 12.4 / 6.8 / 5.2 / 14.4 / 7.6 |
| ss | 21 | 905.3 | 110 / 61 / 79 / 110 / 207 / 172 | 741 to 957 | 13.6 / 15.2 / 16.0 / 0.0 / 15.6 / 0.0 |
| ss_cold | 22 | 904.3 | 103 / 82 / 69 / 89 / 180 / 137 | 745 to 1007 | 7.6 / 8.0 / 0.0 / 4.0 / 10.4 / 5.2 |
| ff | 7 | 902.6 | 125 / 113 / 77 / 106 / 257 / 182 | 688 to 1030 | 9.6 / 10.0 / 2.4 / 5.6 / 14.0 / 7.6 |
| ss_cold_1v71_low | 12 | 905.5 | 100 / 73 / 68 / 88 / 180 / 131 | 758 to 1009 | 7.6 / 7.2 / 0.0 / 5.2 / 9.6 / 4.8 |
| ff_cold_1v89_high | 15 | 902.4 | 128 / 124 / 80 / 108 / 264 / 196 | 668 to 1022 | 10.4 / 10.4 / 4.8 / 3.2 / 14.4 / 4.8 |

| Corner | pbias at writes 1 to 6 (mV) | vbn at writes 1 to 6 (mV) | Smallest far-end sample before the writes (mV) | Smallest far-end sample at writes 1 to 6 (mV) | Bit errors / bits checked | cm_ok low |
|---|---|---|---|---|---|---|
| tt | +79 / +116 / +58 / −17 / +162 / −24 | −47 / −96 / −44 / −43 / −95 / −38 | 103 | 95 / 88 / 162 / 90 / 58 / 90 | 0 / 296 | 0 of 16 |
| ss | +70 / +100 / +49 / −18 / +145 / −28 | −45 / −90 / −43 / −34 / −94 / −32 | 83 | 90 / 104 / 145 / 75 / 70 / 71 | 0 / 296 | 0 of 16 |
| ss_cold | +67 / +103 / +47 / −15 / +143 / −21 | −32 / −65 / −34 / −32 / −68 / −37 | 123 | 99 / 98 / 145 / 94 / 79 / 87 | 0 / 296 | 0 of 16 |
| ff | +88 / +130 / +65 / −16 / +184 / −21 | −49 / −97 / −40 / −44 / −94 / −41 | 116 | 86 / 75 / 162 / 99 / 46 / 103 | 0 / 296 | 0 of 16 |
| ss_cold_1v71_low | +67 / +103 / +47 / −15 / +144 / −22 | −32 / −66 / −34 / −31 / −68 / −37 | 121 | 99 / 98 / 146 / 102 / 78 / 90 | 0 / 296 | 0 of 16 |
| ff_cold_1v89_high | +88 / +130 / +65 / −16 / +184 / −21 | −49 / −97 / −39 / −44 / −95 / −41 | 120 | 76 / 73 / 162 / 93 / 41 / 99 | 0 / 296 | 0 of 16 |

## Cause

An off segment parks its PMOS tail gates at vdd and its NMOS tail gates at vss. Switching it in shares their charge with pbias and vbn, so every tail delivers the wrong current until the CMFB, which slews at about 3 V/us, and the tail DAC restore the two lines. The largest moves follow the writes that switch in the most units, 0 to 3 and 1 to 2. The 1 to 2 write moves pbias further than 2 to 3, although it adds fewer units in all, because it switches in segment B's five units from their rails while segment A's three go off. Writes to 0 move pbias by only 15 to 28 mV, yet the common mode is still 23 to 60 mV high 20 ns later.

The common mode has not settled when the next write comes. Its mean over the 8 ns before a write lies up to 116 mV from 900 mV, so on this stage each excursion is read from a level that is still moving, and the range through the writes is the figure that holds the band.

The extraction also couples the TAP pins to the bias. tap0 sees 33 fF to pbias and 43 fF to tap1, and each pin carries about 0.1 nF in all, so the logic's buf_2 takes 1 to 2 ns to swing it. A full swing of tap0 puts about 60 fC on pbias through that coupling alone.

## Fix

Not made here. The output stage and tap stage are being changed so that a segment's units are steered at their drains into a dump, which leaves the charge on pbias and vbn where it is (plan, post-cursor tap). The TAP write deck is the bench that must show the change, and its rows in `signoff/lane.toml` and `signoff/crossed.limits.toml` (common mode 840 to 960 mV through every write, no bit error, at least 254 bits, no low cm_ok sample, and the 20 mV aim as a stretch row) land with it, because they fail on the stage as it is.

The drain-steered stage of commit f893abe, run in a scratch copy as a schematic with this deck, kept pbias within 7 mV and vbn within 10 mV of their levels through every write. The common mode stayed inside the band, but it still dipped for about 3 ns just after the 0 to 3 write, while the pins were moving, so the largest excursion stayed above the 20 mV aim. The stage as it is was run the same way, as a schematic, for comparison.

| Stage, schematic | Corner | Excursion at writes 1 to 6 (mV) | Range through the writes (mV) | pbias at writes 1 to 6 (mV) | vbn at writes 1 to 6 (mV) | Smallest far-end sample at writes 1 to 6 (mV) |
|---|---|---|---|---|---|---|
| as it is | ff_cold_1v89_high | 99 / 131 / 73 / 33 / 228 / 80 | 699 to 959 | +75 / +112 / +64 / −2 / +176 / −3 | −51 / −78 / −48 / −7 / −119 / −7 | 103 / 111 / 151 / 146 / 32 / 120 |
| drain-steered | ff_cold_1v89_high | 35 / 25 / 32 / 30 / 52 / 24 | 858 to 931 | +2 / +2 / +3 / −2 / +6 / −2 | −5 / −6 / −7 / +6 / −10 / +7 | 142 / 177 / 208 / 148 / 136 / 124 |
| as it is | ss_cold_1v71_low | 74 / 82 / 47 / 44 / 166 / 51 | 753 to 973 | +70 / +99 / +60 / −2 / +158 / −4 | −35 / −54 / −40 / −6 / −92 / −5 | 126 / 98 / 170 / 145 / 37 / 118 |
| drain-steered | ss_cold_1v71_low | 38 / 23 / 26 / 29 / 63 / 29 | 857 to 929 | +2 / +3 / +2 / +1 / +7 / −1 | −7 / −5 / −5 / −5 / −7 / +4 | 153 / 187 / 213 / 148 / 149 / 125 |

Both stages gave no bit error in 296 bits and no low cm_ok sample at both crossings. The writes to 0 move the extracted stage far more than its schematic (108 against 33 mV at ff_cold_1v89_high), which points at the pins' coupling above, so the drawn steered stage must be run again.

## Runs

Extracted output stage and CMFB (merged), every other block schematic, on commit 406aa1c:

- `signoff sim signoff/lane.toml tapwrite --corner tt`, and the same at ss, ss_cold and ff
- `signoff sim signoff/crossed.toml tapwrite --corner ss_cold_1v71_low`, and the same at ff_cold_1v89_high

The times outside the band were read from the waveforms of those runs by `benches/tap_write.py` of commit cd67beb, which added that figure.

Schematic runs, `signoff sim signoff/crossed.toml tapwrite --corner C --schematic` at ss_cold_1v71_low and ff_cold_1v89_high, on commit cd67beb for the stage as it is, and in a copy of commit f893abe with this deck, its generator and measurements and the configurations of commit cd67beb laid over it for the drain-steered stage.

## The drawn drain-steered stage

### What was seen

With the drain-steered stage drawn and extracted, the TAP write deck found the far-end common mode below the band for 0.8 ns after the 0 to 3 write at ff_cold_1v89_high, and every excursion was larger than on the schematic of the same stage. pbias moved by 10 to 12 mV on every write in the drawing, against 2 to 6 mV on the schematic. No bit was wrong and cm_ok never read low.

| Run | Corner | Excursion at writes 1 to 6 (mV) | Range through the writes (mV) | pbias at writes 1 to 6 (mV) | Smallest far-end sample at writes 1 to 6 (mV) |
|---|---|---|---|---|---|
| drawn | ff_cold_1v89_high | 49 / 22 / 41 / 40 / 87 / 40 | 826.1 to 939.2 | +10.2 / −12.1 / +10.3 / −12.3 / +11.1 / −12.0 | 82 / 126 / 193 / 119 / 87 / 97 |
| schematic | ff_cold_1v89_high | 34 / 26 / 31 / 28 / 51 / 24 | 859.3 to 929.5 | +1.7 / +2.1 / +2.8 / −2.2 / +5.7 / −2.4 | 113 / 176 / 204 / 148 / 86 / 124 |
| drawn | ss_cold_1v71_low | 45 / 28 / 28 / 40 / 81 / 43 | 844.5 to 937.7 | +8.3 / −11.1 / +8.9 / −11.1 / +9.6 / −11.0 | 134 / 159 / 190 / 124 / 140 / 95 |

### Causes

Three effects remained, and the first is the one that the drawing added.

1. The tap0 spine ran up the output stage beside the pbias spine, with 32.5 fF between them. Each swing of tap0 put about 60 fC onto pbias, which moved every PMOS tail, so pbias followed the sign of the tap0 edge on every write. Node waveforms of the two runs at the first write show it. The drawn pbias rose by 9 mV and took 10 ns to return, and pctrl had to fall by 40 mV to hold the common mode, against 1 mV and 25 mV on the schematic.
2. ten was en and (tap1 or tap0), so a write from TAP 0 started the tap pre-driver. As the schematic runs above found, its PMOS gate levels (14 µA into 1.27 pF) were still settling 40 ns later, and the tap's PMOS half delivered too little meanwhile.
3. The PMOS into-tail switches are 60 µm a unit, and their gates swing rail to rail in about 1 ns. Turning them on draws their channel charge from tp1, tp2 and ttp. With the port currents of the output stage and the tap stage probed at the 0 to 3 write (drawn stage of commit b8d0ca4, ff_cold_1v89_high), the output stage's common-mode current fell by 600 to 960 µA for about 1 ns while its PMOS steering gates fell, and rose by 200 to 380 µA while its NMOS steering gates rose, 0.6 ns earlier. The NMOS switches are 18 µm a unit, so the two do not cancel. The tap stage's common-mode current fell by up to 950 µA on the same write.

### Fixes

| Commit | Change |
|---|---|
| afe59e9 | ten follows en alone, so the tap retimer and tap pre-driver run at every weight and TAP 0 only dumps the tap's units. The block decks, the calibration and output stage decks and the TAP write deck drive ten from en to match. |
| b8d0ca4 | The port spines of the output stage run tap1, tap0, en, trim1, trim0, vbn, pctrl, pbias, so only static nets stand beside pbias and vbn. tap0 to pbias fell from 32.5 to 0.6 fF in the extraction. |
| 50d6474 | A PMOS dummy of each into-tail switch's size sits on ttp in the tap stage with its gate on the segment's dump net, so it hands back the switch's channel charge on a write. |

The tap path now costs current at TAP 0. At tt the tap retimer draws 0.630 mA and the tap pre-driver 1.339 mA, so the slice draws 1.97 mA more at TAP 0 than before and the same at TAP 1 to 3. With the drain steering above, the slice draws 4.60 mA more at TAP 0 and 0.99 mA more at TAP 2 than the stage with gate switching. A fast start of the pre-driver's levels would save that current at TAP 0. It was not tried, because any start still overlaps the write that causes it. The dummies draw no current.

Each step at the two crossings, drawn stage:

| Commit | Corner | Excursion at writes 1 to 6 (mV) | Range through the writes (mV) | pbias at writes 1 to 6 (mV) | Smallest far-end sample at writes 1 to 6 (mV) |
|---|---|---|---|---|---|
| 06ee89d | ff_cold_1v89_high | 49 / 22 / 41 / 40 / 87 / 40 | 826.1 to 939.2 | +10.2 / −12.1 / +10.3 / −12.3 / +11.1 / −12.0 | 82 / 126 / 193 / 119 / 87 / 97 |
| afe59e9 | ff_cold_1v89_high | 40 / 23 / 40 / 47 / 79 / 44 | 833.0 to 943.9 | +10.2 / −12.1 / +10.3 / −12.3 / +11.0 / −12.0 | 149 / 153 / 193 / 132 / 120 / 103 |
| b8d0ca4 | ff_cold_1v89_high | 28 / 21 / 19 / 24 / 59 / 26 | 851.0 to 923.0 | +2.2 / −3.6 / +3.5 / −1.6 / +3.2 / −1.9 | 148 / 154 / 192 / 131 / 127 / 105 |
| 50d6474 | ff_cold_1v89_high | 26 / 14 / 15 / 22 / 35 / 23 | 874.3 to 919.5 | +2.2 / −3.4 / +3.4 / −1.9 / +3.1 / −2.1 | 148 / 153 / 191 / 130 / 135 / 106 |
| 06ee89d | ss_cold_1v71_low | 45 / 28 / 28 / 40 / 81 / 43 | 844.5 to 937.7 | +8.3 / −11.1 / +8.9 / −11.1 / +9.6 / −11.0 | 134 / 159 / 190 / 124 / 140 / 95 |
| b8d0ca4 | ss_cold_1v71_low | 29 / 19 / 15 / 28 / 53 / 30 | 862.5 to 922.4 | +1.0 / −2.6 / +1.8 / +1.8 / −2.0 / +1.6 | 144 / 158 / 189 / 130 / 151 / 101 |
| 50d6474 | ss_cold_1v71_low | 26 / 17 / 13 / 26 / 42 / 25 | 872.7 to 919.3 | −1.1 / −2.4 / +1.8 / +1.9 / −1.8 / +1.7 | 144 / 158 / 189 / 130 / 152 / 101 |

vbn moved by 8.6 mV at most in every run. Every run gave 0 bit errors in 296 bits and no low cm_ok sample.

Two other changes were run and not taken. Closing the tap stage's series enables on en alone, so that ttp and ttn sit at the output levels at TAP 0, cut the first write to 22 mV at ff_cold_1v89_high and 21 mV at ss_cold_1v71_low, but raised the 0 to 3 write to 64 and 56 mV. Dummies of twice the switch width in the tap stage gave 24 / 19 / 12 / 21 / 31 / 19 mV at ff_cold_1v89_high, only 4 mV better at the worst write for twice the load on the dump nets.

### Final state

The drawn stage of commit 50d6474 kept the far-end common mode inside 840 to 960 mV through every write at the four locked corners and the five crossings that were run, with no bit error and no low cm_ok sample.

| Corner | Excursion at writes 1 to 6 (mV) | Range through the writes (mV) | pbias at writes 1 to 6 (mV) | vbn at writes 1 to 6 (mV) | Smallest far-end sample at writes 1 to 6 (mV) | Bit errors / bits checked | cm_ok low |
|---|---|---|---|---|---|---|---|
| tt | 25 / 16 / 17 / 24 / 37 / 22 | 875.2 to 920.3 | +1.5 / −2.8 / +2.9 / −1.6 / +2.3 / −1.7 | −4.3 / −4.5 / −5.6 / −4.2 / −7.5 / +4.2 | 140 / 143 / 182 / 118 / 133 / 94 | 0 / 296 | 0 |
| ss | 23 / 21 / 16 / 24 / 51 / 28 | 862.9 to 919.8 | +1.2 / −2.8 / +2.2 / −1.7 / +2.2 / −1.9 | −3.5 / −4.8 / −5.3 / −3.8 / −5.7 / +3.1 | 115 / 117 / 157 / 103 / 117 / 73 | 0 / 296 | 0 |
| ss_cold | 25 / 17 / 14 / 24 / 43 / 25 | 868.4 to 916.1 | +1.2 / −2.5 / +1.9 / +2.0 / −1.7 / +1.7 | −3.8 / −4.5 / −5.4 / −4.4 / −6.2 / −3.2 | 141 / 151 / 187 / 128 / 146 / 100 | 0 / 296 | 0 |
| ff | 26 / 12 / 14 / 22 / 34 / 23 | 876.4 to 920.7 | +2.0 / −3.2 / +3.0 / −1.7 / +2.7 / −1.9 | −5.0 / −4.7 / −5.8 / +4.6 / −8.3 / +5.1 | 156 / 161 / 196 / 137 / 143 / 108 | 0 / 296 | 0 |
| ss_cold_1v71_low | 26 / 17 / 13 / 26 / 42 / 25 | 872.7 to 919.3 | −1.1 / −2.4 / +1.8 / +1.9 / −1.8 / +1.7 | −3.6 / −4.1 / −4.8 / −4.2 / −6.2 / −3.1 | 144 / 158 / 189 / 130 / 152 / 101 | 0 / 296 | 0 |
| ff_cold_1v89_high | 26 / 14 / 15 / 22 / 35 / 23 | 874.3 to 919.5 | +2.2 / −3.4 / +3.4 / −1.9 / +3.1 / −2.1 | −5.3 / −5.1 / −6.2 / −4.9 / −8.5 / +5.4 | 148 / 153 / 191 / 130 / 135 / 106 | 0 / 296 | 0 |
| ff_hot_1v71_low | 33 / 27 / 18 / 22 / 52 / 25 | 862.7 to 919.4 | +1.7 / −2.8 / +2.8 / −2.5 / +3.9 / −2.7 | −3.5 / −3.8 / −4.8 / +3.3 / −6.8 / +3.8 | 114 / 122 / 159 / 103 / 112 / 78 | 0 / 296 | 0 |
| ss_hot_1v71_low | 23 / 20 / 15 / 23 / 49 / 25 | 867.8 to 922.0 | +0.9 / −2.7 / +2.0 / −1.5 / +1.9 / −1.7 | −3.2 / −4.6 / −4.8 / −3.3 / −5.5 / +2.8 | 118 / 127 / 162 / 105 / 126 / 77 | 0 / 296 | 0 |
| ff_hot_1v89_high | 30 / 23 / 17 / 19 / 47 / 19 | 865.2 to 919.3 | +2.3 / −3.5 / +3.5 / −3.0 / +4.4 / −3.0 | −4.7 / −4.5 / −6.0 / +4.9 / −8.4 / +5.6 | 120 / 120 / 164 / 103 / 106 / 80 | 0 / 296 | 0 |

The held figures of the output stage deck did not move. At ff_hot_1v71_low the held far-end VOD read 324.583 mV and the Gm1 share 62.0601 % at the sign-off weight on commit 06ee89d and on commit 50d6474, and both were unchanged at every other weight. Of the edge figures, the pad overshoot went from 26.59 to 26.52 % and the Gm1 current peak from 1.1488 to 1.1487 of the held current.

### What is still open

The 0 to 3 write still moves the far-end common mode by more than the 20 mV aim, by 34 to 52 mV over the corners (52 mV at ff_hot_1v71_low). The output stage's own PMOS into-tail switches cause most of it, as in the third cause above. A dummy on tp1 and tp2 for each into-tail switch, as in the tap stage, or NMOS switches whose charge matches the PMOS switches, would have to be drawn in the output stage. The 1 to 2 write, which mostly shows the few percent between the added PMOS and NMOS units, now reads 12 to 27 mV, and that matching was not changed.

### Runs

Drawn output stage and CMFB (merged), every other block as a schematic:

- `signoff sim signoff/crossed.toml tapwrite --corner ff_cold_1v89_high` and the same at ss_cold_1v71_low, on commits 06ee89d, afe59e9 (ff_cold_1v89_high only), b8d0ca4 and 50d6474
- `signoff sim signoff/lane.toml tapwrite --corner C` at tt, ss, ss_cold and ff, and `signoff sim signoff/crossed.toml tapwrite --corner C` at ff_hot_1v71_low, ss_hot_1v71_low and ff_hot_1v89_high, on commit 50d6474
- `signoff sim signoff/crossed.toml stage --corner ff_hot_1v71_low` on commits 06ee89d and 50d6474
- `signoff run signoff/driver.toml --only drc,lvs` and `signoff extract signoff/driver.toml output_stage` on commit b8d0ca4, both passing

The schematic row comes from `signoff sim signoff/crossed.toml tapwrite --corner ff_cold_1v89_high --schematic` on commit 06ee89d. The node waveforms and port currents came from scratch copies of the TAP write deck of those runs with more nodes saved and zero-volt sources in the stage and tap ports (not committed). The series enables on en and the wider dummies were run the same way as the crossings above, on commit b8d0ca4 with the change laid over it. The currents at tt come from `make blocks BLOCK=tap_retimer CORNER=tt` and `make blocks BLOCK=tap_predriver CORNER=tt`, and both blocks also pass at ss.

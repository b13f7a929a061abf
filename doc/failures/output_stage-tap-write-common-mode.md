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

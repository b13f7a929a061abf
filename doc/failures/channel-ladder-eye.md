# The far-end eye closed on the coupled ladder

## Symptom
With the channel replaced by the coupled RLGC ladder (`benches/channel_ladder.sp`) and everything else as on commit 37fa2b2, the lane at tt, ss and ss_cold (`signoff sim signoff/lane.toml lane --corner C --out build/signoff/lane_C` in a copy of that commit) read:

| Corner | Eye (mVppd) | Width (UI) | VOD (mV) | UI mismatch (ps) | Model error, height (%) |
|---|---|---|---|---|---|
| tt | 197.1 | 0.68 | 366.2 | 9.6 | 2.5 |
| ss | 147.9 | 0.61 | 341.8 | 11.8 | 32.1 |
| ss_cold | 201.8 | 0.68 | 364.1 | 9.2 | 14.7 |

On the fitted loss section the same slice read 323, 257 and 333 mVppd. The eye rows (at least 200 mVppd and 0.65 UI) miss at tt and ss.

## Cause
Both lines lose 5 dB at 1.25 GHz, but they differ in the time domain under the stage's current drive. From the model's step responses (1 mA into the pads with 954 fF each), the main cursor is 0.708 of DC on both, while the second and third post-cursors are 0.094 and 0.038 on the ladder against 0.050 and 0.026 on the section, and the sum of all post-cursors is 0.34 against 0.27. The section's resistive arms presented 50 ohm per leg at every frequency and absorbed what the far end and the package sent back, which the unterminated stage reflects. The model, which superposes the ladder's step, agrees with the transistors within 2.5 % at tt, so the loss is the channel's and the stage's together, not a fault of the lane bench.

### Which part of the line makes the post-cursors
Each channel was also reduced to its odd-mode two-port between the pads (for the ladder and the distributed line, `line_abcd` and `target_abcd` of `benches/channel_ladder.py`, for the section an ngspice .ac of its netlist) and driven by a current in the frequency domain, with 954 fF at each pad, the 4 nH lead, the 1 pF ball and the receiver, then transformed back with a 20 ps edge. This reproduces the steps of `model/channel.py` within 0.002 of DC in every cursor. The figures are fractions of DC.

| Channel, current drive | Main | Post 1 | Post 2 | Post 3 | Posts 1 to 6 |
|---|---|---|---|---|---|
| Ladder | 0.707 | 0.113 | 0.094 | 0.038 | 0.306 |
| Distributed RLGC line with the ladder's R, L, G and C (4.82 dB) | 0.725 | 0.114 | 0.070 | 0.039 | 0.285 |
| Distributed RLGC line at 5.0 dB | 0.714 | 0.121 | 0.073 | 0.040 | 0.298 |
| The same propagation with the impedance held at 50 ohm | 0.722 | 0.081 | 0.048 | 0.024 | 0.181 |
| Fitted loss section | 0.706 | 0.106 | 0.050 | 0.025 | 0.217 |
| Ladder without the far end's 1 pF | 0.717 | 0.104 | 0.089 | 0.040 | 0.296 |
| Ladder with its elements spread uniformly along the line | 0.697 | 0.114 | 0.087 | 0.047 | 0.312 |

The larger post-cursors come from the near-end impedance. A real line's characteristic impedance rises above 50 ohm as the frequency falls, because R is no longer small against the inductive reactance. On the distributed line it is 52 ohm at 1.25 GHz, 58 ohm at 100 MHz and 78 ohm at 10 MHz. An unterminated current source turns that rise into extra gain at low frequency, which lands in the second and later post-cursors. The fitted section is a constant-resistance network with 50 ohm at its input at every frequency, so it hides the rise, and it behaves like the distributed line with its impedance held at 50 ohm. The pads see it too. With 1537 fF per pad, a current step on the ladder reads 1.10 of its DC level at the pads after 2 UI and 1.18 when the far end's reflection returns at 2.7 ns, against 0.98 and 0.94 on the fitted section.

The far end's 1 pF moves the second post-cursor by 0.005. The segments' reflections and the lumping don't matter, because spreading the ladder's elements uniformly, or splitting it into 10 or 20 segments, moves it by at most 0.007.

The ladder is a sound model of the line. Its loss lies up to 0.46 dB above the distributed line with the same skin coefficient near 625 MHz (3.68 dB against 3.22 dB), because its two dielectric branches make G 32 % high at 312 MHz and 20 % high at 625 MHz, and its four skin branches make R 9 % high at 625 MHz. That moves about 0.02 of DC from the first post-cursor into the second and costs 9 mVppd of eye, within the generator's stated 0.47 dB. Note that the 5 dB comes mostly from the conductor. The skin term is 222 ohm/m per leg at 1.25 GHz, two to three times what a 100 um copper stripline gives, and the dielectric alone loses 0.9 dB, so the impedance rise is larger here than on a lower-loss board.

The model's eye at tt with the parameters of the extracted stage (1537 fF per pad, code 15, trim 0, `signoff sim signoff/lane.toml model --corner tt` on commit e5d9132 with the ladder), with only the channel's step file exchanged:

| Step response | Eye (mVppd) | Width (UI) |
|---|---|---|
| Ladder, from `model/channel.py` | 205.4 | 0.73 |
| Ladder, frequency domain | 204.9 | 0.73 |
| Distributed RLGC line at 5.0 dB | 213.6 | 0.71 |
| Distributed line at 5.0 dB, impedance held at 50 ohm | 286.1 | 0.83 |
| Fitted loss section | 293.5 | 0.83 |

Of the 88 mVppd between the section and the ladder, 72 mVppd are the line's own impedance, 9 mVppd the ladder's fit and 7 mVppd the section's own shape.

## Attempts in the transmitter
Each attempt was made in a copy of commit e5d9132 with `benches/channel_ladder.sp` copied over `benches/channel.sp`, screened with `signoff sim signoff/lane.toml model --corner C --out build/signoff/model_C` and run on transistors with `signoff sim signoff/lane.toml lane --corner C --out build/signoff/lane_C`. The model figures come from the model of that commit, before the Gm2 lag was measured.

| Attempt | Change | Block figures (tt, ss) |
|---|---|---|
| 1 | Pre-driver stage 2 at 4.5 mA instead of 3.0 mA: tail 99 units, pair 42 um, loads 120 ohm, R_CM 73 ohm | edge into the stage 197 and 206 ps at tt (from 283 and 253), 227 and 260 ps at ss (from 317 and 315), pre-driver current 5.24 mA at tt (from 3.75) |
| 2 | R_D of three legs instead of two (79 to 53 ohm), added to the schematic and to the merged extraction only, not drawn | tau_D at trim 0 34.2 ps at tt (from 46.1) and 39.7 ps at ss (from 53.7) |
| 3 | Attempts 1 and 2 together | as attempts 1 and 2 |

| Attempt | Model eye tt, ss (mVppd) | Lane eye tt, ss (mVppd) | Lane width tt, ss (UI) | Overshoot tt, ss (%) | VOD tt, ss (mV) | Energy tt (pJ/bit) |
|---|---|---|---|---|---|---|
| none (lane from the symptom) | 205.4, 200.2 | 197.1, 147.9 | 0.68, 0.61 | | 366.2, 341.8 | 7.0 |
| 1 | 207.0 at tt | not run | | | | |
| 2 | 231.6, 222.8 | 235.4, 189.0 | 0.73, 0.66 | 0.91, 0.00 | 367.5, 352.3 | 7.00 |
| 3 | 233.4, 226.6 | 242.1, 204.6 | 0.75, 0.69 | 0.94, 0.00 | 367.7, 352.7 | 8.07 |

Attempt 3 meets the eye rows at tt and ss with no bit errors in 340 checked bits, with the model within 3.6 % and 10.7 % of the transistors. The margin at ss is only 4.6 mVppd. The Gm2 delay is the larger lever, since the model loses about 2 mVppd for every picosecond of tau_D. The faster pre-driver adds little to the model (1.6 mVppd at tt) but 7 and 16 mVppd to the transistors at tt and ss. On the transistors at ss the innermost bits are a single one after six zeros and a single zero after five ones, which read 14 to 20 mV below the model with attempt 2 and 8 to 14 mV below it with attempt 3, so the slow pre-driver edge costs most after a run.

ss_cold, ff and the fitted section were not run with these changes. Overshoot at ff with the shorter tau_D is therefore not known.

## Fix
Not landed. The lane, the model and every bench stay on the fitted section. The next steps are a drawn R_D of three legs (or the compact floor plan that the pending item `layout-parasitics` names), which brings tau_D at trim 0 back near the schematic's 30 ps, and the faster pre-driver stage 2, which costs 1.1 pJ/bit at tt. Both must then be run at every corner on the ladder and on the fitted section, with overshoot at ff, before the lane moves to the ladder. The pending item `channel-ladder` holds the figures of the symptom.

Every bench now runs on the ladder, and the fitted loss section has left the project (commits 9d97048 and dece5cf). The eye rows on the ladder still depend on the output stage's work above.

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

## Fix
Not found yet. The lane, the model and every bench stay on the fitted section, and the ladder is kept and tested as `benches/channel_ladder.py` until the slice meets the eye rows on it. The pending item `channel-ladder` holds the figures above.

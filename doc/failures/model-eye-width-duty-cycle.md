# Model: 1e-12 eye width under 0.45 UI once the duty-cycle term is taken

## What was seen

The budget now takes half of a high/low skew allowance off the 1e-12 width, beside half of the even/odd mismatch. With the allowance at 60 ps the model bench's estimate reads as follows at TAP 2 and trim 0, a model estimate assuming 3 ps rms clock jitter and 5 mV rms far-end noise.

| Corner | ISI (UI) | Noise (UI) | Random jitter (UI) | Even/odd (UI) | Duty cycle (UI) | Width at 1e-12 (UI) | Without the duty-cycle term (UI) |
|---|---|---|---|---|---|---|---|
| tt | 0.284 | 0.095 | 0.106 | 0.025 | 0.075 | 0.415 | 0.490 |
| ss | 0.293 | 0.109 | 0.106 | 0.025 | 0.075 | 0.392 | 0.467 |
| ss_cold | 0.275 | 0.089 | 0.106 | 0.025 | 0.075 | 0.430 | 0.505 |
| ff | 0.268 | 0.091 | 0.106 | 0.025 | 0.075 | 0.436 | 0.511 |

Every corner misses the specification's 0.45 UI, which the estimate met at every corner before.

## Cause

The allowance is 3 sigma about the mean of the dcd bench's 20 mismatch samples at ss, −47.9 to +57.8 ps, rounded up to 60 ps, and the dcd bench's own row holds the skew inside ±60 ps at tt and ss. Every 8 ps of allowance costs 0.01 UI, so 0.45 UI at ss leaves room for about 14 ps, or a sigma of about 4 ps at ss against 17.6 ps today. Most of the skew comes from the two PMOS sources that feed the output stage's Gm2 gate shifts (see the note on high and low bits of unequal length), and the widened pre-driver loads took sigma at ss only from 18.8 to 17.6 ps.

## The allowance on the merged slice

With the drain-steered output stage, the recentred replica and the tap path running at every weight, the dcd bench read -23.8 to +27.9 ps at tt (sigma 15.4 ps, 48.4 ps at 3 sigma about the mean) and -36.2 to +41.5 ps at ss (sigma 23.9 ps, 76.3 ps), so the 60 ps allowance missed at ss. The allowance in `model/budget.py` and the row dcd_high_low were set to 80 ps, the ss figure rounded up, which takes 0.1 UI off the 1e-12 width at every corner. The figures at that allowance are in the README's results (`signoff sim signoff/lane.toml dcd --corner tt` and `--corner ss`, 20 samples each, on commit 27e70f8).

## Fix

None yet. The allowance stays at what the samples show, and the row stays missed until the skew is shrunk at its source. The next step is the Gm2 gate-shift sources in the output stage, with a larger gate area or source degeneration, run at every corner with the output stage deck and then with the dcd bench's samples at tt and ss. The allowance in `model/budget.py` and the dcd bench's row then come down together.

## Run

`signoff sim signoff/lane.toml model --corner ss -D deck_jobs=1`, and the same at tt, ss_cold and ff, on commit 16b210b, and `signoff sim signoff/lane.toml dcd --corner ss --samples 20` on commit 303c9f6 for the allowance.

# iseslew-tx

iseslew-tx is the transmit slice of a 2.5 Gb/s NRZ port on SKY130, at 1.8 V ±5 % from −40 to 125 °C. A switch ASIC uses it to reach a neighbouring retimer on the same board over 20 cm of stripline. The logic hands it 20-bit words at 125 MHz. A gearbox makes 10-bit words at 250 MHz, a load-and-shift serialiser and a half-rate mux make the 2.5 Gb/s stream, and a two-stage source-coupled pre-driver drives a current-steering output stage.

The output stage is what sets the design apart. Its input-driven switch pair (Gm1) carries 62.5 % of the tail current. A cross-coupled PMOS/NMOS pair (Gm2), whose gates follow the opposite output through R_D and their own capacitance C_D, delivers the remaining 37.5 % one time constant later. The stage has no source termination, and the delayed current is what damps the ringing of pad, package lead and line while the pre-driver sees only the Gm1 gates (A Slew Controlled LVDS Output Driver Circuit in 0.18 µm CMOS Technology, Section III-A). No LVDS compliance is claimed.

```
 20b@125M +--------+ 10b@250M +------------+ even/odd +-----+ 2.5G +------------+   +--------------+   +-----+
 --------->| gearbox|--------->| serialiser |--------->| 2:1 |----->| pre-driver |-->| output stage |-->| pad |--> lead, ball,
           +--------+  ^       | 10:2, load |  1.25G   | mux |      | 2 x SCL    |   | Gm1 + Gm2    |   | ESD |    20 cm stripline,
 PRBS7/31, square8 ----+       +------------+          +-----+      +------------+   +--------------+   +-----+    100 ohm receiver
                      clk_word ^      ^ ck, ckb         ^                 ^             ^    ^   ^
 clk_p/clk_n -----> clock buffer -----+-----------------+                 |  tail DAC --+    |   +--- CMFB <-- vref_cm
 dac[4:0], trim[1:0], en, cmp_clk ---------------------------------------+  replica + comparator <-- iref
```

## Results

Every figure below comes from the whole slice on transistors (schematic, with junction areas and estimated wire loads; nothing is extracted yet), carrying the RTL's PRBS7 through pads, package and channel in ngspice. Every figure was made by the lane bench in one `make check` run (`signoff run signoff/lane.toml`, all four corners) on a clean clone of commit 1c8a222, with trim 0 and the DAC code from the lane's own search on the transistor replica. Overshoot reads 0 because no peak in the eight bits after an edge rose above the settled swing. A count of bits simulated proves no low error rate, and ngspice's devices are silent in transient.

| Figure | Limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| Bit errors / bits checked (PRBS7) | 0 / at least 254 | 0 / 340 | 0 / 340 | 0 / 340 | 0 / 340 |
| Inner eye height (mVppd) | at least 200 | 398 | 350 | 355 | 382 |
| Eye width (UI) | at least 0.65 | 0.88 | 0.83 | 0.84 | 0.91 |
| Overshoot after eight equal bits (%) | at most 10 | 0 | 0 | 0 | 0 |
| Settled VOD (mV) | 320 to 380 | 355 | 336 | 353 | 349 |
| Output common mode (mV) | 840 to 960 | 902 | 901 | 909 | 903 |
| Even/odd UI mismatch (ps) | at most 20 | 3.3 | 4.5 | 4.8 | 2.4 |
| Energy (pJ/bit) | at most 10 (stretch, tt) | 7.07 | 6.04 | 6.02 | 8.29 |
| DAC code found | | 15 | 23 | 23 | 8 |

The rows of the specification that are not met yet, and every part not built yet, are listed with their reasons in `signoff/pending`, which CI prints. The most important of them are the real-number model and the sequencer that trains the DAC code on it, the mismatch benches, the logic bench and flow, and the layout of the output stage and its common-mode feedback.

![Far-end eye at tt](doc/eye_tt.png)

`doc/eye_tt.png` is made by `benches/plot_eye.py` from the tt run of that `make check`. `doc/channel_loss.png` is made by `benches/channel.py --plot`.

## Using the slice

| Command | What it does |
|---|---|
| `make lane CORNER=tt` | Runs the whole slice on transistors at one corner (tt, ss, ss_cold or ff) and prints bit errors, bits checked, eye, overshoot, VOD, common mode, UI mismatch and energy. It takes about five minutes. |
| `make blocks BLOCK=predriver CORNER=ss_cold` | Runs one block's testbench from `benches/blocks` at one corner. |
| `make test` | Runs the project's own tests (measurements, channel, logic, device rules). |
| `make check` | Runs the tests and then `signoff run signoff/lane.toml`. This is the test command that CI calls. |
| `make train`, `make layout`, `make budget`, `make datasheet` | Not built yet. Each fails and points to `signoff/pending`. |

### Tools

You need ngspice 45, Icarus Verilog, Python 3 with numpy, pytest and matplotlib, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. `signoff run` runs the project's benches at the locked corners and holds every figure to the locked limits in `signoff/lane.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in `signoff/pending`.

`.ci/run` installs the Python packages, checks the tools and runs `make check` from a clean clone.

## How the lane bench works

`benches/lane.py` is one command bench of `signoff/lane.toml`. It runs the real pattern generator and gearbox (`rtl/`) in Icarus for the lane's sequence: 80 bits of PRBS7 warm-up, 340 checked PRBS7 bits, square8 bursts, then runs of 48 ones and 40 zeros. The words are launched 1 ns after each rising edge of the slice's own clk_word through the kit's buf_2 cells, so the load counter is started in a known state to fix clk_word's phase, and the bench fails if clk_word does not rise where the words assumed. Clocks reach clk_p and clk_n through 50 Ω with 50 ps edges and 100 fF of pin. Before the transient, DC runs of the transistor tail DAC find the lowest code at which the replica draws more than the reference, which is the upper code of the bracket. This stands in for the sequencer until it is trained on the model.

The far-end waveform is locked to the sent stream on 40 warm-up bits. The figures are defined as follows.

| Figure | Definition |
|---|---|
| bit_errors, bits_checked | Far-end signs at the best eye phase against the 340 sent PRBS7 bits |
| eye_height_mv | Lowest one minus highest zero at the best phase, over the 340 bits |
| eye_width_ui | The span of phases through the best one at which every one is above 0 V and every zero below |
| vod_mv | Half the difference of the mean levels over bits 20 to 30 of the long runs of ones and of zeros |
| vcm_mv | Mean of (rx_p + rx_n)/2 over the same bits |
| overshoot_pct | Worst peak in the eight bits after each edge that follows eight equal bits, above the settled VOD, as a share of it (0 where the peak stays below) |
| ui_mismatch_ps | Twice the difference of the mean zero-crossing offsets at odd and even bit boundaries |
| energy_pj_per_bit | Charge drawn from the slice's supply over the PRBS7 stretch, times vdd, per bit. It counts every block of the slice, clock buffer included, and none of the bench's sources |

## Channel

The channel is the project's own model (`benches/channel.sp`, written by `benches/channel.py`). Each pad sees a 4 nH lead and 1 pF at the ball. The 20 cm stripline (odd mode 50 Ω, even mode 60 Ω, 6.65 ps/mm) is a constant-resistance loss section per leg, whose bridging arm holds skin-effect R‖L branches and whose shunt arm holds the dual R–C branches, fitted to the RLGC line's loss with the delay taken out and placed behind lossless T lines (rel=10). It loses 5.0 dB differentially at 1.25 GHz. The receiver is 100 Ω across with 1 pF per leg. `tests/test_channel.py` checks the pulse response against an FFT of the RLGC line's S21.

![Channel loss](doc/channel_loss.png)

## Folders

| Folder | Contents |
|---|---|
| `circuits/` | One subcircuit a block, hand-written SPICE. `tx_slice.sp` and `serialiser.sp` are parents. |
| `benches/` | The lane bench, its measurements, the channel, and block testbenches in `benches/blocks/`. |
| `rtl/`, `tb/` | Pattern generator, gearbox and PRBS checker, and their Icarus benches. |
| `signoff/` | The sign-off configuration, the locked limits and the pending list. |
| `tests/` | The project's own tests. |
| `doc/` | Design review, failure notes in `doc/failures/`, plots. |

Design review
=============

Before design work, the plan of the slice was given, with the requirements alone, to reviewers who had no part in it. They worked concrete cases through it by reading and calculation, without simulation. A second reading of the plan and the specification added the cases C1 to C5. Each row below gives the failing case as it was found, its severity, what the design does about it, and the test or run that covers it. Figures on the present circuits (R1 and R5) come from the model bench of the CI run on a clean clone of commit af11451, schematic only. Runs named ``make blocks BLOCK=... CORNER=...`` are the block testbenches in ``benches/blocks``, run on the sign-off corners through the model bench, ``make model`` is that bench (block runs, model parameters, training and the model's eyes), and ``make lane CORNER=...`` is the whole slice on transistors with the trained code.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With its gate on the low leg (0.725 V) at ss_cold, the Gm2 PMOS leaves its tail under 0.1 V, so the lost current drags the common mode down or pushes the Gm1 share above 65 %. Widening it instead breaks the stability bound at ff.
     - high
     - The Gm2 PMOS gate follows the opposite leg through R_D and a DC level shift, and since the fix of RV10 it hangs a PMOS diode's Vsg below the Gm2 NMOS gate, so its shift follows the PMOS threshold. Gm2 x R_T was sized for 0.65 at tt. The output stage's block deck reads 0.60, 0.51, 0.69 and 0.72 at tt, ss, ss_cold and ff with 17-unit Gm2 tails (commit cba4a7f), below the plan's 0.6 at ss though below 1 at every corner, which stays open in ``signoff/pending``.
     - ``make model`` at every corner (tail headroom, gm1 share, Gm2 x R_T, printed by the model bench in CI). ``make lane CORNER=ss_cold`` (vod, vcm).
   * - R2
     - One pre-driver output can't give both the PMOS Gm1 gates (low at or below 0.35 V) and the NMOS Gm1 gates (high at or above 1.1 V) their levels.
     - high
     - The second pre-driver stage drives the NMOS gates directly. Each PMOS gate is a DC level shift of its leg's NMOS gate net, through a res_high_po with a current sink, bypassed by cap_mim_m3_1.
     - ``make blocks BLOCK=predriver`` with the real output stage as load, at tt, ss, ss_cold and ff.
   * - R3
     - A word launched on clk_word and loaded 1.6 ns later misses the load at the slow logic corner.
     - high
     - The serialiser loads on the fourth ck edge after clk_word rises, 3.2 ns after launch.
     - ``make blocks BLOCK=serialiser`` (setup sweep at ss_cold), and the serialiser_setup and serialiser_words rows of ``signoff/crossed.toml`` at eleven crossings in CI. The logic's slack at slow and fast corners comes from the stock OpenROAD flow (bench ``flow``).
   * - R4
     - The cross-coupled pair's current starts only after the output has crossed, so a long R_D C_D lands it up to a UI late and closes the eye.
     - high
     - The delay is trimmed over about 25 to 70 ps, and the smallest trim that meets overshoot at every corner is used.
     - ``make blocks BLOCK=output_stage`` for each trim at tt, and the chosen trim at the other corners. ``make lane`` at every corner with trim 0. The model bench prints its eye for each trim at every corner, with Gm2's share delivered a measured lag after Gm1 (``model_gm2_lag.sp``).
   * - R5
     - The Gm1 switches load the pre-driver with 0.45 to 0.6 pF per leg, not 0.33 pF, so its edges take longer than a third of a UI.
     - medium
     - The pre-driver is sized for the real load and tested with the output stage as its load. With the halved second-stage swing its slowest edge takes 246 to 285 ps (10 to 90 %) at ss, over UI/3 on the 0.55 V swing but inside a UI, which stays open in ``signoff/pending``.
     - ``make blocks BLOCK=output_stage`` (input capacitance), ``make blocks BLOCK=predriver``.
   * - R6
     - A clock duty error read as the high time's distance from 400 ps counts twice, and the even and odd UI budget then has no room.
     - medium
     - The clock figure is t_high - t_low of ck, at most 6 ps at every corner. The lane reads even and odd UIs from the mean crossing at even and odd bit boundaries.
     - ``make blocks BLOCK=clock_buffer`` at every corner, and the ck_duty and ckb_duty rows of ``signoff/crossed.toml`` at eleven crossings in CI. ``make lane`` (ui_mismatch_ps). The dcd bench (row ui_mismatch_samples, 20 mismatch samples at tt) in CI.
   * - R7
     - Settled VOD read on an eight-bit burst lands on the line's reflection, so a code one LSB low reads under 320 mV.
     - medium
     - Settled VOD is read at DC, from operating points of the slice with data held (RV6). Overshoot is taken against it.
     - ``tests/test_channel.py`` (step level at bits 4 to 8 and at 20 ns). ``make lane`` at every corner.
   * - R8
     - A synchronous reset on the load counter, which makes the logic's own clock, never acts, and an asynchronous release races the first clk_word edge.
     - medium
     - The load counter has no reset and leaves any start state within two ck cycles.
     - ``make blocks BLOCK=serialiser`` from the three states outside the cycle. The logic's reset test in Icarus is ``tb/tb_reset.sv`` (reset_unknown_outputs of the logic bench).
   * - R9
     - Calibration that stops at the first sign change ends far from the true code when one comparator decision flips.
     - medium
     - The sequencer confirms the bracket with three decisions at each code, all three of which must agree, and raises "comparator unstable" after two failed brackets, "DAC at end" at code 31 and the calibration time-out after 64 decisions. With 10 % random flips a run can also reach ready, and then always on the right code, so that case checks that no wrong code is kept rather than that every run faults.
     - ``tb/tb_logic.sv`` through ``tb/run_logic.py`` (the logic bench): chatter, flips, dac_end and nocal cases.
   * - R10
     - A checker that locks on seven received bits of a 254-bit run compares only 247 bits.
     - low
     - PRBS7 runs from the start of an 80-bit warm-up, and 340 bits are checked after lock.
     - ``make lane`` (bits_checked). ``tests/test_measure.py`` (lock and comparison). ``tb/tb_pattern.sv`` (checker).
   * - R11
     - The kit's ESD diodes are outside the four devices that the circuits may use.
     - low
     - The clamps are nfet_01v8 and pfet_01v8 whose drain junctions are the diodes, 200 fF per pad in all at tt.
     - ``tests/test_circuits.py``. ``make blocks BLOCK=pad_esd`` (capacitance).
   * - C1
     - PMOS gates coupled by a capacitor alone drift to their bias during long runs of equal bits, so VOD halves.
     - high
     - Every PMOS gate that follows a signal (Gm1 through the pre-driver, Gm2 through R_D) is DC-coupled by a resistor with a current sink, and no gate is coupled by a capacitor alone.
     - ``make blocks BLOCK=predriver`` (1 us of ones, no droop). ``make lane`` (runs of 40 and 48 equal bits).
   * - C2
     - NMOS source followers between the pre-driver stages leave the second stage with no headroom at ss_cold.
     - high
     - The followers are removed. A common resistor above the first stage's loads sets its outputs near 0.8 and 1.3 V, which drive the second stage directly.
     - ``make blocks BLOCK=predriver CORNER=ss_cold`` (headroom).
   * - C3
     - A common-mode check that is never clocked after calibration reads a stale result.
     - medium
     - cm_ok is a window sampled on each rising edge of cmp_clk. The sequencer keeps pulsing cmp_clk in its common-mode wait and accepts only a cm_ok sampled at least 128 cycles after the last code change.
     - ``make blocks BLOCK=cmfb_window`` (cm_ok sampled on cmp_clk). The logic bench's cm_late case.
   * - C4
     - Switches in series with R_D sit at the output common mode and can't turn on at ss_cold, so every trim gives the longest delay.
     - medium
     - R_D is fixed and C_D is trimmed with cap_mim_m3_1 capacitors switched to vss by NMOS devices, whose gates get the full supply.
     - ``make blocks BLOCK=output_stage`` for each trim.
   * - C5
     - The replica's offset sign and the code that calibration keeps are not tied, so the kept code can be 1.5 LSB off.
     - medium
     - The replica reads half an LSB high and the calibration keeps the upper code of the bracket, the lowest code at which the comparator reads 1. The sequencer, the calibration bench's transistor search and the model bench's DC cross-check use that rule.
     - ``make blocks BLOCK=tail_dac`` (cal_code at every corner). The model bench (trained_code beside dc_code at every corner). The calibration bench (code_kept beside ideal_code in 20 samples).

Review of the landed lane
-------------------------

The first landed lane was read as netlists and waveforms, with its operating points, a channel step, DC sweeps of the DAC and the cm_ok window, the CMFB's loop gain and 20 unseeded mismatch samples. Every lane row held at every corner. These rows are what it found. Figures in the fix column come from the model bench of the CI run on a clean clone of commit af11451 where that bench prints them, and otherwise from the design run that the covering column names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - The Gm1 gate swings were about twice what steering needs, so tp1 and tn1 pumped by about 0.2 V through each edge, the PMOS Gm1 current peaked at 1.5 times its settled value and the pad at 521 mV against 410 mV.
     - medium
     - The pre-driver's second stage swings 0.55 V (loads 0.18 kohm), and the PMOS gates follow through the Vgs of a PMOS diode of the switches' length (an NMOS diode at first, which did not follow the PMOS threshold at hot fast corners). The Gm1 current peak fell to 1.09 to 1.30 of settled and the tail nodes move 40 to 145 mV. The far-end eye lost about 50 mV at tt, because the old peak was an unplanned transition boost.
     - The model bench prints output_stage_gm1_peak_ratio and the tp1 and tn1 excursions at every corner. The lane prints near_overshoot_pct.
   * - RV2
     - At ss the off-side Gm2 PMOS kept 0.28 mA of 1.38 mA, so the delayed share fell and the DAC made up the swing.
     - low
     - The Gm2 PMOS level-shift resistors went from 20.4 to 17.9 kohm, which took the off current at ss to about 0.16 mA. The model takes the delivered Gm1 and Gm2 currents from block runs, not the tail currents.
     - The model bench prints output_stage_i_gm1_ua, output_stage_i_gm2_ua and output_stage_i_gm2_p_off_ua at every corner.
   * - RV3
     - The lane's code came from DC node voltages, so the comparator's offset, kickback and clocked decision never entered it.
     - medium
     - The real sequencer trains the code on the model at each corner, and the lane uses it. The DC search is printed beside it (dc_code), and the run fails when they differ by more than one code. The calibration bench makes the same search with clocked decisions of the transistor comparator.
     - The model and lane benches (trained_code, dc_code). The calibration bench, 20 samples. The logic bench's chatter case.
   * - RV4
     - The block testbenches built their own corner headers beside the locked corners, and some block figures were stale.
     - low
     - The block decks are templates that the model bench runs through sign-off's header and netlist, and ``make blocks`` runs one of them through that bench. The runner that built its own headers is gone.
     - The model bench at every corner.
   * - RV5
     - The line is a fitted loss section behind lossless lines, not the specified coupled RLGC ladder, and its even mode is wrong.
     - low
     - The coupled RLGC ladder of both legs is the one channel (``benches/channel.py`` writes ``benches/channel.sp``), and the lane, the model, the calibration and dcd benches and every block deck run on it. The model makes its step response from that netlist at run time. The eye closes on it at ss (162.1 mVppd on commit cba4a7f), and the eye rows that miss there are listed in ``signoff/pending`` until the post-cursor tap lands. After a transient, ngspice carries the coupled inductors' state into the next analysis, so every reading at DC takes ``channel_static``, the same line with its delays shorted, or follows a ``reset``.
     - ``tests/test_channel.py`` (pulse against the ladder's own S21, loss, mode impedances, settled copy, step bound of every bench that drives a channel, and no analysis from a transient's state). The lane at every corner.
   * - RV6
     - Settled VOD was read at bits 20 to 30 of a run, where the skin-effect tail is at about 91 % of DC, so the held VOD was 370 to 377 mV and 5 of 20 mismatch samples were over 380 mV.
     - high
     - The lane reads the settled VOD and common mode from two operating points of the whole slice with data held at the trained code, one in each polarity, and the calibration bench reads them at DC after its search. The tail went from 46 to 44 units (27 + 17), and the replica was later recentred for the ladder (RV15).
     - lane.vod_mv and lane.vcm_mv at every corner, calibration.vod_mv in 20 samples. ``tests/test_measure.py`` and ``tests/test_lane_held.py`` (the held reading).
   * - RV7
     - The comparator's offset under mismatch (sigma 4.3 mV) was as large as the replica's half-LSB margin, so 5 of 20 samples kept a neighbouring code.
     - medium
     - A resistor-loaded preamplifier (32 um by 2 um pair, gain about 7.6) sits in front of the StrongARM latch, whose devices are longer. Drawn with nf so that each finger draws its own mismatch, the offset sigma fell to 0.67 mV over the 20 fixed seeds (the comparator deck on each sample's header, a design run), and the calibration bench keeps the ideal code in every sample.
     - The calibration bench (code_kept beside ideal_code). ``make blocks BLOCK=comparator``.
   * - RV8
     - cm_ok's window edges followed vdd - Vgs and reached +65.5 mV under mismatch at ff, so cm_ok passed 0.96 V.
     - medium
     - The thresholds are 0.95 and 1.05 of vref_cm from a res_high_po ladder, compared with a 20/21 divider of the output common mode by larger pairs. The edges sit at -46 and +43 mV at every corner, and 20 seeded mismatch samples at ff spread them over -49.1 to -43.5 and +38.4 to +46.5 mV.
     - The model bench prints cmfb_window_window_low_mv and _high_mv at every corner. The ff samples were a one-off design run (the ff header with mismatch on and seeds 1 to 20), not a CI bench.
   * - RV9
     - The CMFB loop had 39 degrees of phase margin at ff.
     - low
     - R_C went from 9 to 3.9 kohm and C_C from 2 to 12.3 pF, a third of it returned to a node that falls when en rises, to keep start-up short. The margin is 66 to 79 degrees over the corners, and 62 degrees at ff with 0.2 pF more on pctrl.
     - The model bench prints cmfb_loop_phase_margin_deg at every corner (Middlebrook injection with the stage, pads and channel in the loop).


Review of the drawn blocks
--------------------------

The output stage and the CMFB were drawn in Magic from the kit's device generators (``layout/``), checked by ``signoff run signoff/driver.toml`` (DRC in the kit's KLayout deck and Magic's full rules, LVS by Magic and netgen) and extracted for capacitance. The block decks and the lane then ran on the extraction and were compared with the schematic at the same corner. Figures in the fix column come from ``make blocks BLOCK=output_stage,model_stage CORNER=tt`` and ``make lane CORNER=ss`` on each drawing, design runs that the rows name.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The block decks read the tail currents, switch currents and tail headroom by the schematic's device names, which the extraction renumbers, so the Gm1 share could no longer be measured on the drawn stage.
     - high
     - A deck names a transistor by its drain, gate and source nets (``{id:xos:tn1:vbn:vss}``), and the block runner writes the vectors of every device so connected in the netlist that is simulated, summing the units of an array. The probed inner nets are labelled in the top cell.
     - ``tests/test_characterise.py`` (three units, one of them reversed, read as the source that holds them). The tail ratio fault, which now changes the schematic and the layout script together.
   * - L2
     - The first floor plan of the output stage ran txp and txn over the tail straps and the Gm2 gate nets across the block. Its extraction carried 417 and 480 fF of wiring on the outputs, the pin capacitance rose from 957 to 1608 fF and R_D C_D at trim 0 from 30 to 48 ps at tt, and the far-end eye at ss fell from 299 to 250 mVppd (``make lane CORNER=ss``).
     - medium
     - The switch rows were moved together against the output edge with short met3 outputs, each trim bank got its switches directly under it, the MIM capacitors got narrow top-plate contacts, and the Gm2 delay capacitors were turned so that the Gm2 gates sit on the top plate and the bottom plate's capacitance goes to the delay node, which R_D drives. The outputs came to 249 and 264 fF, the pin to 1507 fF and R_D C_D to 46 ps, and the CI run on a clean clone of commit 3168681 read the far-end eye at ss as 257 mVppd. Source-to-drain coupling inside the 59 switch fingers on each output, about 100 fF, and the long delay-node straps keep the schematic's figures out of reach with this floor plan, which stays open in ``signoff/pending``. The model takes the larger pin and delay as lumped figures and misses the transistors' eye height by 23.9 % at ss_cold and 27.6 % at ff in that run, which is also listed there.
     - The model bench prints param_c_out_ff and param_tau_d_ps at every corner. The lane's eye, width and overshoot rows at every corner, on the extraction.
   * - L3
     - The CMFB's sampled flag moved 1.55 ns after cmp_clk on the first floor plan, because the latch and clock nets of minimum-size gates ran on 25 to 37 fF tracks.
     - low
     - The flag logic has its own short channel, PMOS row and rail, and its nets carry 7 to 14 fF. cm_ok moves at most 0.96 ns after the edge (ss_cold), and the window edges equal the schematic's at every corner.
     - ``make blocks BLOCK=cmfb_window`` at every corner, on the extraction.
   * - L4
     - The Gm1 switch fingers of each side are grouped rather than interdigitated with the other side's, which removed the crossings of the two outputs.
     - low
     - Kept, because the switches are fully steered and their mismatch only moves edge timing, which the dcd bench measures on the extraction in 20 samples. The tail arrays, which set the current, stay interleaved Gm1 and Gm2 units in one orientation with the reference units at their centre and dummies at the row ends.
     - The dcd bench (ui_mismatch_ps, 20 samples). The calibration bench (vod_mv, 20 samples).

Second review of the landed slice
---------------------------------

The slice was read again after the training, layout, flow and datasheet had landed: the whole CI run repeated on a clean clone, the lane on the coupled ladder at every corner, the DC level of both channel netlists, and the output stage's block deck at crossings of the specification's ranges on the merged extraction. These rows are the faults in the output stage and the channel that it showed. Figures in the fix column come from the runs that the rows name.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV10
     - At ff, 125 C, 1.71 V with high resistors and capacitors the calibrated far-end VOD was 305.2 mV at code 23 on the ladder (298.5 mV on the fitted section), because the Gm2 PMOS shift was a pbias-mirrored current through a res_high_po, which grows with the resistor corner while the PMOS threshold falls, so the off-side Gm2 PMOS carried 541 uA of its tail. The replica sees only the tail, so calibration kept its code and reported success.
     - high
     - Each Gm2 PMOS gate hangs a PMOS diode of the switches' length below its Gm2 NMOS gate, so its shift below the delay node is the diode's Vsg less the NMOS shift and follows the PMOS threshold (about 0.08 V at ff, 125 C, 0.63 V at ss_cold). It is drawn, and R_D went from 79 to 68 ohm to keep the Gm2 lag no longer than before. On commit cba4a7f the output stage deck reads a held far-end VOD of 354.2, 340.5, 353.7 and 345.7 mV at tt, ss, ss_cold and ff, and 326.8 to 344.7 mV at the six crossings, with the off-side Gm2 PMOS at 12 to 131 uA (``doc/failures/output_stage-gm2-pmos-threshold-shift.md``).
     - ``signoff/crossed.toml`` in CI (held VOD after the replica search at ff and tt, 125 C, 1.71 and 1.89 V, high passives; ff, 125 C, 1.71 V, low; ss, -40 C, 1.71 V, low). The model bench prints output_stage_vod_mv and output_stage_i_gm2_p_off_ua at every locked corner. The calibration bench reads the held far-end swing after its search.
   * - RV15
     - The fitted loss section passed 98.0 mV per mA to the far end at DC, because its arms shunt about 2 % of the current, while the ladder passes all of it. On the ladder the calibration bench's 20 samples read up to 379.5 mV, 0.5 mV under the 380 mV bar.
     - medium
     - The replica tail went from 4.5 to 4.65 um, which lowers the calibrated unit current by about 3 % and moves the held far-end VOD at tt from code 15 (367.0 mV) to code 14 (354.2 mV), the nearest step to 350 mV. On commit cba4a7f the calibration bench's 20 samples at tt read 340.7 to 359.5 mV and 896.6 to 907.5 mV of common mode, with the kept code equal to the ideal code in all 20 (codes 12 to 16).
     - calibration.vod_mv and calibration.vcm_mv in 20 samples. ``tests/test_model.py`` (the model's step passes 100 mV per mA at DC).

Review of the post-cursor tap
-----------------------------

The plan of the post-cursor tap was read against the landed slice before it was built, by calculation on the calibrated unit current, the Gm2 pair's operating points and the measured CI cost. These rows are what it found, and each fix column says what was built. The rows of the drawn blocks above are numbered L1 to L4 to keep them apart from these. Figures come from the runs that the rows name, and the lane's from the CI run that the README's results name.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Raising the calibrated unit current by 1/(1 − a) to keep the held VOD with a tap of share a needs code 28 at ss for a 10 % tap, 30 for 15 % and 33, beyond the DAC, for 20 %, and the ±6 % mismatch spread then reaches "DAC at end".
     - high
     - Each weight is whole tail units switched at their gates. TAP 1 switches in segment A (3 tap units, and 2 Gm1 and 1 Gm2 units in the main stage), TAP 2 segment B (5 tap units, 3 Gm1 and 2 Gm2), TAP 3 both (8 tap units, 5 Gm1 and 3 Gm2). With data held the main stage steers 44 + n units and the tap n the other way, so the held current stays 44 units and the unit current, replica target and code are the same at every weight. The output stage deck keeps codes 14, 21, 22 and 7 at tt, ss, ss_cold and ff at every weight, with a held far-end VOD within 4.6 mV of TAP 0 at the locked corners (``LANE_BLOCKS=output_stage signoff sim signoff/lane.toml model`` on commit 8d73c06, extracted output stage, schematic tap stage).
     - The output stage deck (held VOD and code at every weight and corner). The calibration bench, 20 samples at the sign-off weight. The model bench's trained code at every corner, which equals the DC search.
   * - D2
     - The same scaling raises the pbias-fed Gm2 PMOS shift by 43 to 98 mV and Gm2·R_T at ff to 0.84 to 0.96, and with the off-side leak of the time the held VOD at ff, 125 °C, 1.71 V with low passives falls to 318 to 320 mV at a tap of 15 to 20 %.
     - high
     - Whole-unit weights (D1) and the PMOS-diode Gm2 shift of RV10 leave the shift alone. With the added units at the Gm2 pair's old width the crossing still read 319.9 mV at TAP 2, so the pair was widened for its 20 units at TAP 3 (PMOS 190 µm, NMOS 50 µm). On the extracted stage the crossing reads 324.7 mV at TAP 2 (CI run on commit b7020c7) and 321.9 mV at TAP 3 (``signoff sim signoff/crossed.toml stage`` on commit 8d73c06). Gm2·R_T is 0.69, 0.59, 0.79 and 0.83 at tt, ss, ss_cold and ff at TAP 2 in the CI run, below 1 everywhere but outside the plan's 0.6 to 0.75, which stays open in ``signoff/pending`` (doc/failures/output_stage-tap-gm2-leak.md).
     - The output stage deck at every corner and at the crossings of RV10: gm2_rt, the off-side Gm2 PMOS current and every tail headroom at every weight. ``signoff/crossed.toml`` in CI at the sign-off weight.
   * - D3
     - The weight had no register and no defined effect when written: with a unit-current weight a write in ready moves the held VOD to 297 to 438 mV unseen, and a write during the search can straddle two targets.
     - medium
     - TRIM bits [5:4] hold TAP and bits [9:8] read back the weight on the pins. A write in idle, ready or fault reaches the pins at once and moves no settled figure. A write during bias, track, confirm or common mode waits in the register and is applied at the next start.
     - Logic bench cases tap_ready, tap_search and tap_fault, and six planted variants of the rules in ``tests/test_logic.py``, each caught.
   * - D4
     - With a third pair on the pins Gm1 carries 0.625/(1 + a) of the pin current (52 to 57 %), near the 51 % that the tail-ratio fault reads, while the tail-based figure can't see the tap.
     - medium
     - model.gm1_share_pct stays the share of the main stage's tail carried by Gm1, as the specification states it, and the model bench prints gm1_output_share_pct, Gm1's share of all current delivered with data held at the sign-off weight, beside it. The tail-ratio fault reads 51.65 to 51.98 % in the CI run on commit b7020c7.
     - The model bench at every corner (both shares). The tail-ratio fault.
   * - D5
     - The plan's CI estimate was low: the measured run took 224 CPU minutes, and the tap and the crossed configuration add to it, about 200 to 220 in all, or 36 to 39 minutes on 8 cores.
     - medium
     - Settled VOD and common mode come from operating points with data held, the crossed configuration holds short decks only, and the model's weight scan runs its other weights on the first words only. Each bench's cost was then measured and the largest cut first (README, CI cost): cheaper block decks, the lane bench's own model part only, a 20 ps lane step, a bisecting calibration bench, faults aimed at the output stage deck, one deck at a time in each job and the own tests beside the sign-off.
     - The time and CPU minutes of ``.ci/run``, recorded in the README. The CI run on a clean clone of commit b7020c7 took 51 min 43 s and 280.9 CPU minutes, because each model bench's block runs grew from about 3 to 8 CPU minutes with the weight scan of the output stage deck and the tap decks, and the CI run named in the README's results took 28 min 23 s and 148.5 CPU minutes.

Review of mode changes and lost health
--------------------------------------

The sequencer trained the code and faulted cleanly in every case of its own bench, and was then run outside those cases: the real RTL around the model with the typical parameters, each register change applied once in each state. These rows are the classes of fault that it showed. Figures come from ``signoff sim signoff/lane.toml logic`` on the RTL before the fix (commit e967a8a, with the new cases) and after it (commit dee8bb9), as the notes in ``doc/failures/logic-*.md`` record.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV11
     - Setting the DAC override while the sequencer searched moved the DAC pins at once, and the search ran on against a DAC that no longer followed it. Written in bias, track or confirm it ended in a calibration time-out with code 0 found and the pins at 29, and written in common mode it reached ready with code 14 found and the pins at 29, so STATUS and the pins disagreed.
     - high
     - A write of the DAC register in idle, ready or fault reaches the pins at once. A write during bias, track, confirm or common mode waits in the register for the next start, by the rule of the TAP field. STATUS [28:24] reads the value that drives dac[4:0] on the same edge.
     - Logic bench case override_states (override written in each of the seven states), with STATUS compared with the pins on every read in every case. Two planted variants in ``tests/test_logic.py`` (write applied during the search, STATUS reading the code found).
   * - RV12
     - Clearing enable and writing enable with start on the next cycle let the bias wait end 6 ns after en rose, on a bias_ok still held in the two-flop synchroniser from the bring-up before, in bias, track, confirm, common mode and ready.
     - high
     - In bias, en rises only once the synchronised bias_ok reads low, and the wait takes bias_ok only while en is high, so every high reading it takes was sampled after en rose. A bias_ok that never falls ends in the bias time-out.
     - Logic bench case enable_toggle (enable cleared and written with start 1, 2 and 3 cycles later in each of the seven states; every exit from the bias wait is checked against the model's bias_ok). A planted variant in ``tests/test_logic.py``.
   * - RV13
     - bias_ok held low for 100 cycles after ready, or cm_ok outside its window for longer than the common-mode time-out, changed nothing: ready stayed high, no fault was raised and STATUS kept no trace.
     - high
     - bias_ok reading low in track, confirm, common mode or ready raises fault 6 (bias lost) at once. In ready the sequencer pulses cmp_clk about every 140 cycles and takes cm_ok on each pulse, and 4096 cycles with no good reading raise fault 7 (common mode lost). Both faults drop ready and en. Sticky STATUS bits 13 (bias lost) and 14 (cm_ok seen outside its window) survive a start and clear on a write of CONTROL bit 6 or on reset.
     - Logic bench cases bias_lost (fault read 4 cycles after the drop) and cm_lost (bit 14 set with ready held for 1000 cycles, fault 7 4028 cycles after the drop). Three planted variants in ``tests/test_logic.py``.
   * - RV14
     - A comparator decision that reached the logic later than about 8 ns after the clk_word edge that raised cmp_clk was read as the previous pulse's result, and calibration ended in "comparator unstable". No document stated the limit.
     - low
     - The README states it under Bring-up and registers: cmp_out and cm_ok must be valid within 4.5 ns of cmp_clk's rising edge at the slice pins (8 ns less 3.0 ns for cmp_clk's output budget and 0.5 ns for setup and wire). The transistor comparator decides in 0.55 to 1.17 ns over the four corners (comparator_decision_ns of the model bench in the CI run on commit b7020c7), and the model comparator in 300 ps.
     - Logic bench cases latency (decision 4.4 ns after a cmp_clk 3.0 ns late, must train) and latency_beyond (5.5 ns, ends in "comparator unstable"); every case fails when the model comparator's measured delay exceeds the limit. A planted variant in ``tests/test_logic.py``.

Third review of the landed slice
--------------------------------

The slice was read again after the tap, the crossed corners and the mode-change logic had landed: the whole CI run repeated on a clean clone, the real RTL around the model outside its own bench, and short runs of the output stage deck on the merged extraction, with TAP written while PRBS7 ran. These rows are the faults it showed. Figures in the fix column come from the runs that the rows name, and the CI figures from the CI run that the README's results name.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV16
     - A TAP write in ready, with PRBS7 running, upset the bias. An off segment parked its PMOS tail gates at vdd and its NMOS tail gates at vss, so switching it in shared their charge with pbias and vbn. 0→2 at ff, −40 °C, 1.89 V, high passives lifted pbias by 111 mV and dropped vbn by 60 mV, and the far-end common mode fell to 741 mV and stayed outside 0.90 V ±60 mV for tens of ns at ss, −40 °C, 1.71 V, low passives. The TAP-write bench on that stage read 668 to 1030 mV of far-end common mode through the writes at the corners it ran.
     - high
     - Every added main unit and every tap unit keeps its gate on pbias or vbn, and its drain is steered into its tail node or into a dump (PMOS units into vss, NMOS units from vdd) by a pair that cross-coupled NAND and NOR drivers never leave both off. An off unit keeps running, which costs 0.99 mA at TAP 2 and 2.63 mA at TAP 0 at tt. The tap retimer and tap pre-driver now run whenever en is high, because their start after a write from TAP 0 starved the tap's PMOS half for 40 ns (1.97 mA more at TAP 0 only). The TAP pin spines were moved away from pbias in the drawing (33 to 0.6 fF), and dummies on ttp return the tap's steering switches' charge. pbias now moves by at most 4.4 mV and vbn by 8.5 mV, and the far-end common mode stays within 862.7 to 922.0 mV through every write at the locked corners and the five crossings run (``signoff sim ... tapwrite`` on commit 50d6474). The largest excursion, 34 to 52 mV at the 0→3 write, is still over the 20 mV aim, because the output stage's own PMOS into-tail switches inject their gate charge into tp1 and tp2 (doc/failures/output_stage-tap-write-common-mode.md).
     - The TAP-write bench (``benches/blocks/tap_write.sp``) at the four locked corners and the eleven crossings in CI: far-end common mode within 840 to 960 mV, no bit error in 296 bits, no low cm_ok sample, and the 20 mV aim as a stretch row.
   * - RV17
     - At ff, 125 °C, 1.71 V, low passives the held far-end VOD after the replica search with mismatch read 317.6 to 335.3 mV at TAP 3 and 320.4 to 337.7 mV at TAP 2, because the off-side Gm2 PMOS carries 114 to 179 µA that the replica can't see, and the crossed calibration bench runs without mismatch.
     - medium
     - The replica is four devices at 4.5 µm, which halves its mismatch against the tail array and raises the unit current by about one DAC step. Over ten samples at each of ff_hot_1v71_low and ff_hot_1v71_high the held VOD reads 327.5 to 351.1 mV at TAP 2 and 325.5 to 350.2 mV at TAP 3 (``signoff sim signoff/crossed.toml stage --samples 10`` on commit 8e9fb42, doc/failures/output_stage-held-swing-mismatch.md). The calibration bench's 20 samples at tt read 360.1 to 370.8 mV. The replica costs about 0.3 mA more.
     - Rows stage_vod_samples and stage_vod_w3_samples of ``signoff/crossed.limits.toml``, ten fixed seeds at both crossings, in CI.
   * - RV18
     - The 1e-12 budget took the even/odd term alone and not the high/low skew of the data edges, which the dcd bench read at −28.6 to +39.6 ps over 20 samples at tt, and which was not measured at ss.
     - medium
     - The dcd bench now carries the clock buffer, mux, pre-driver, tap path and output stage without the serialiser, in one transient for both patterns, at tt and ss with 20 samples each. Most of the skew comes from the two PMOS sources of the output stage's Gm2 gate shifts, and the pre-driver's loads were widened, which took sigma at ss from 18.8 to 17.6 ps (doc/failures/predriver-high-low-skew.md). ``model/budget.py`` takes half of an 80 ps allowance, 3 sigma of the samples at ss, off the 1e-12 width as a deterministic term and prints it. With it the 1e-12 width misses 0.45 UI at every corner, which stands in ``signoff/pending`` (doc/failures/model-eye-width-duty-cycle.md).
     - Row dcd_high_low of ``signoff/lane.toml`` (3 sigma of 20 samples at tt and ss inside the allowance), the model bench's eye_width_1e12_ui with the duty-cycle term at every corner.
   * - RV19
     - No fault moved a row of the model: the tail-ratio slip failed the crossed stage deck's own row, so no planted slip showed that the model takes its parameters from the transistor decks.
     - medium
     - The tail-ratio slip is aimed at the model bench's gm1_share row again, which the model takes from the output stage deck of the extraction that the patch redraws. It costs the model bench at four corners in CI.
     - Fault output_stage_tail_ratio of ``signoff/lane.toml`` in CI.
   * - RV20
     - A code within the comparator's noise of the threshold failed unanimous confirmation at random: "comparator unstable" on 15 of 20 seeds at 0.2 mV.
     - high
     - Majority at each code, and the code beyond the bracket read where both agree.
     - Row logic_noisy_crossing.

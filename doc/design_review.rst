Design review
=============

Before design work, the plan of the slice was given, with the requirements alone, to reviewers who had no part in it. They worked concrete cases through it by reading and calculation, without simulation. A second reading of the plan and the specification added the cases C1 to C5. Each row below gives the failing case as it was found, its severity, what the design does about it, and the test or run that covers it. Runs named ``make blocks BLOCK=... CORNER=...`` are the block testbenches in ``benches/blocks``, and ``make lane CORNER=...`` is the whole slice on transistors.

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
     - The Gm2 PMOS gate follows the opposite leg through R_D and a DC level shift (a res_high_po carrying a small sink current), so it sits about 0.45 V below that leg at every data pattern. Gm2 x R_T was sized for 0.65 at tt. The block testbench read 0.54 at ss and 0.80 at ff with 18-unit Gm2 tails (now 17), outside 0.6 to 0.75, which stays open in ``signoff/pending``.
     - ``make blocks BLOCK=output_stage`` at every corner (tail headroom, gm1 share, Gm2 x R_T). ``make lane CORNER=ss_cold`` (vod, vcm).
   * - R2
     - One pre-driver output can't give both the PMOS Gm1 gates (low at or below 0.35 V) and the NMOS Gm1 gates (high at or above 1.1 V) their levels.
     - high
     - The second pre-driver stage drives the NMOS gates directly. Each PMOS gate is a DC level shift of its leg's NMOS gate net, through a res_high_po with a current sink, bypassed by cap_mim_m3_1.
     - ``make blocks BLOCK=predriver`` with the real output stage as load, at tt, ss, ss_cold and ff.
   * - R3
     - A word launched on clk_word and loaded 1.6 ns later misses the load at the slow logic corner.
     - high
     - The serialiser loads on the fourth ck edge after clk_word rises, 3.2 ns after launch.
     - ``make blocks BLOCK=serialiser`` (setup sweep at ss_cold). The logic's slack at slow and fast corners is pending with the flow.
   * - R4
     - The cross-coupled pair's current starts only after the output has crossed, so a long R_D C_D lands it up to a UI late and closes the eye.
     - high
     - The delay is trimmed over about 25 to 70 ps, and the smallest trim that meets overshoot at every corner is used.
     - ``make blocks BLOCK=output_stage`` for each trim at tt, and the chosen trim at the other corners. ``make lane`` at every corner with trim 0. The model's eye for each trim is pending with the model.
   * - R5
     - The Gm1 switches load the pre-driver with 0.45 to 0.6 pF per leg, not 0.33 pF, so its edges take longer than a third of a UI.
     - medium
     - The pre-driver is sized for the real load and tested with the output stage as its load. At ss its rising edge still takes 394 to 400 ps (10 to 90 %), which stays open in ``doc/failures/predriver-gate-load.md``.
     - ``make blocks BLOCK=output_stage`` (input capacitance), ``make blocks BLOCK=predriver``.
   * - R6
     - A clock duty error read as the high time's distance from 400 ps counts twice, and the even and odd UI budget then has no room.
     - medium
     - The clock figure is t_high - t_low of ck, at most 6 ps at every corner. The lane reads even and odd UIs from the mean crossing at even and odd bit boundaries.
     - ``make blocks BLOCK=clock_buffer`` at every corner. ``make lane`` (ui_mismatch_ps). The 20-sample dcd bench is pending.
   * - R7
     - Settled VOD read on an eight-bit burst lands on the line's reflection, so a code one LSB low reads under 320 mV.
     - medium
     - Settled VOD is the mean over bits 20 to 30 of runs of 40 and more equal bits. Overshoot is taken against it.
     - ``tests/test_channel.py`` (step level at bits 4 to 8 and at 20 ns). ``make lane`` at every corner.
   * - R8
     - A synchronous reset on the load counter, which makes the logic's own clock, never acts, and an asynchronous release races the first clk_word edge.
     - medium
     - The load counter has no reset and leaves any start state within two ck cycles.
     - ``make blocks BLOCK=serialiser`` from the three states outside the cycle. The logic's reset test in Icarus is in ``tb/tb_pattern.sv``.
   * - R9
     - Calibration that stops at the first sign change ends far from the true code when one comparator decision flips.
     - medium
     - Not built yet: the sequencer confirms the bracket with three decisions at each code and raises its faults. It is listed in ``signoff/pending``.
     - Pending with the sequencer and its logic bench.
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
     - cm_ok is a window sampled on each rising edge of cmp_clk. Not built yet: the sequencer must keep pulsing cmp_clk in its common-mode wait and accept only a cm_ok sampled after the final code has settled. It is listed in ``signoff/pending``.
     - ``make blocks BLOCK=output_stage`` (cm_ok). The sequencer's part is pending.
   * - C4
     - Switches in series with R_D sit at the output common mode and can't turn on at ss_cold, so every trim gives the longest delay.
     - medium
     - R_D is fixed and C_D is trimmed with cap_mim_m3_1 capacitors switched to vss by NMOS devices, whose gates get the full supply.
     - ``make blocks BLOCK=output_stage`` for each trim.
   * - C5
     - The replica's offset sign and the code that calibration keeps are not tied, so the kept code can be 1.5 LSB off.
     - medium
     - The replica reads half an LSB high and the calibration keeps the upper code of the bracket, the lowest code at which the comparator reads 1. The lane's own search uses that rule. Not built yet: the sequencer, which must use the same rule.
     - ``make blocks BLOCK=tail_dac`` (cal_code at every corner). ``make lane`` (its DC search). The sequencer is pending.

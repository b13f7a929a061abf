# Word-wide LFSR loops in always_comb

The first build of `pattern_gen` stepped both LFSRs twenty bits at a time inside an `always_comb` loop that read back the variable it had just written. Icarus 13 compiled it but printed "sorry: constant selects in always_* processes are not fully supported" for every tap, because it cannot build an exact sensitivity list for a process that reads its own partial selects. The words were correct, but the warnings would hide real ones in every run.

The loops were moved into automatic functions (`prbs7_step`, `prbs31_step`, `square_step`) driven by continuous assignments. Icarus and Verilator `-Wall` are now silent, yosys gives the same cell count, and the lane words file from `tb_lane_words` is byte-identical to the one made before the change (run folder `/work/runs/rtl`).

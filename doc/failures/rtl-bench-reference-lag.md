# Bench reference behind the generator

The first run of `tb_pattern` reported 541 failures, with every PRBS word equal to the expected word four positions later. The bench spent eight cycles after reset checking outputs for unknowns without stepping its reference model, while the generator advanced four words in that time. Word mode passed because it does not depend on the LFSR state.

The model check now runs in those cycles as well, so the reference advances with every word the generator makes, and the bench reports `failures = 0`. The same run also showed that `checker` cannot be used as an instance name because it is a SystemVerilog keyword, so the instance is called `line_checker` (run folder `/work/runs/rtl`).

# Serialiser: bench reported every bit wrong

## What was seen

The first bench run reported 10 wrong bits in every word, although the sampled levels of d_even and d_odd matched the words. The setup sweep then failed with no vector found after its first rerun.

## Cause

In an ngspice control block, `>` and `<` inside `let`, `if` and `while` are read as redirection, so `let b = x > half` assigned x and wrote a file named `half`. Also, every `tran` after `reset` opens a new plot, and vectors made in the previous plot are no longer visible.

## Fix

Comparisons use `gt`, `lt`, `eq` and `ne`. Values that must survive a rerun (launch time, load edge, bisection limits and the failed-measure count) are kept in shell variables with `set` and turned back into vectors after each `tran`.

## Run

/work/runs/serialiser/tt (first run) and /work/runs/serialiser/dbg/t4.sp.

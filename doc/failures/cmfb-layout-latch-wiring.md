# CMFB layout: sampled flag late on long tracks

## What was seen

The first drawing of the CMFB passed DRC and LVS, and its window edges matched the schematic's (−46.6 and +42.5 mV at tt). The window deck still failed on the extracted netlist at tt, because cm_ok moved 1.55 ns after the rising edge of cmp_clk and the deck allows 1.5 ns. The schematic moves it 0.27 ns after the edge.

## Cause

The first floor plan ran every net on its own track in one channel, 27 um high, between the NMOS and PMOS rows. The latch and clock nets had their tracks near the PMOS row, so every NMOS pin reached them through about 25 um of met3 stub. Each of clkb, clki, m1, m2, s1, s2 and cm_bad then carried 25 to 37 fF. Their minimum-size inverters and transmission gates (0.5/0.15 and 1/0.15) took 220 to 400 ps a stage instead of about 50 ps, and the five stages from cmp_clk to cm_ok added 1.3 ns.

## Fix

The flag logic (square-up, combine, clock phases and both latches) was moved into a section of its own to the right of the comparators. It has its own short channel just above its NMOS devices and its own PMOS row and vdd rail just above that channel. hi_raw and lo_raw use the two tracks that both channels share. The latch nets now carry 7 to 14 fF, and cm_ok moves 0.72 ns after the edge at tt. Over the four corners it moves at most 0.96 ns after the edge (ss_cold), and the window edges stay equal to the schematic's.

## Run

`benches/blocks/cmfb_window.sp` with the tt header and the extracted netlist from `signoff extract`, before and after the change. The same deck then ran at ss, ss_cold and ff, with edge timing measures added to a scratch copy.

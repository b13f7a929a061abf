# Tap stage: NMOS switches across the outputs at TAP 0

## What was seen

Once the tap stage was driven by the tap pre-driver, with ten low at TAP 0 as the tap retimer gives it, the output stage block deck read a held far-end VOD at TAP 0 of 251.5 mV at tt, 287.6 mV at ss, 323.2 mV at ss_cold and 154.3 mV at ff, against 354.8 to 355.7 mV at TAP 1 to 3. The off-side Gm2 PMOS current at TAP 0 rose to 96 uA at tt and 205 uA at ff. With the main pre-driver standing in for the tap pre-driver, which stays enabled, TAP 0 had read 355.7 mV at tt.

## Cause

With ten low the tap pre-driver's tails are off and its resistor loads pull both NMOS gate lines to vdd. Both NMOS switches of the tap pair are then on, and with the tap tails off they join txp to txn through the floating tail node, a differential load of some tens of ohms across the outputs. The PMOS gate lines float near the NMOS lines, so the PMOS side stays off, but nothing holds it there.

## Fix

Each side of the tap pair now has a series switch between the steering switch and the tail, closed while either segment is on (an NMOS on tap_on, a PMOS on its complement, both twice the steering switch). At TAP 0 all four are open, and the tap stage leaves the outputs alone whatever its gate lines do. At TAP 3 each drops about 10 mV, well inside the tap tails' headroom. The tap pre-driver could instead put its NMOS lines low and its PMOS lines high when disabled, but that is a change to its own block.

## Runs

`LANE_BLOCKS=output_stage signoff sim signoff/lane.toml model --corner CORNER` and `signoff sim signoff/crossed.toml stage --corner CORNER` on a754131 (before) and 8d73c06 (after). After the fix TAP 0 reads 355.8, 343.4, 354.8 and 346.6 mV at tt, ss, ss_cold and ff, within 0.7 mV of the enabled stand-in.

The model bench saw the same short from its own tap deck (`benches/blocks/model_tap.sp`): at TAP 0 the tap delivered 25.8 %, 14.2 %, 8.5 % and 46.3 % of the main current at tt, ss, ss_cold and ff on the tap model's branch (`signoff sim signoff/lane.toml model --corner C` on commit e21f021). The bench keeps its check that the tap delivers at most 2 % of the main current at TAP 0 (tap_off_share_pct), and fails a run that does more.

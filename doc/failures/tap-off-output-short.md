# Tap stage shorting the outputs at TAP 0

## What was seen
The tap deck of the model (`benches/blocks/model_tap.sp`) at tt, on the schematic tap stage and tap pre-driver, read a held tap current of −916 µA with the weight at 0, against −248, −411 and −655 µA at weights 1, 2 and 3. The main pairs delivered 3418 µA at weight 0, where 44 units give about 3560 µA. With the weight at 0 the far end of the stage is loaded by about 280 Ω across txp and txn. The model bench at ss on the extracted stage read −487 µA, 14.2 % of the main current (tap_off_share_pct).

## Cause
At TAP 0 the retimer holds ten low, and the tap pre-driver then pulls all four tap gate nets to vdd (tgate_np and tgate_nn at 1.80 V, tgate_pp and tgate_pn at 1.79 V). The tap stage's PMOS switches are off, but both NMOS switches are on. Their sources share the tail node ttn, whose units are off, so the two switches connect txp to txn in series (ttn sat at 0.84 V).

## Fix
The tap path must leave its NMOS switch gates low (or its PMOS and NMOS switches both off) while ten is low, for example with pull-downs on tgate_np and tgate_nn in the pre-driver's off state or switches in series with the tap pair's sources. The circuits belong to the tap pre-driver and tap stage, so the fix is theirs. Until it lands, the model bench prints every figure and then fails, because the model takes the tap as off at TAP 0 and the bench fails any run in which the tap delivers more than 2 % of the main current there (tap_off_share_pct).

## Run
`characterise.run_deck("model_tap", ...)` on the tt header of the model bench and a flat netlist of the schematic cells, in `/work/runs/tapmodel/dev/tapdeck`, with the tap pre-driver of commit 25ca2b5. At ss, `signoff sim signoff/lane.toml model --corner ss --out /work/runs/tapmodel/model_ss` on commit e21f021.

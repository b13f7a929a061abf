# Tap stage shorting the outputs at TAP 0

## What was seen
The tap deck of the model (`benches/blocks/model_tap.sp`) at tt, on the schematic tap stage and tap pre-driver, read a held tap current of −916 µA with the weight at 0, against −248, −411 and −655 µA at weights 1, 2 and 3. The main pairs delivered 3418 µA at weight 0, where 44 units give about 3560 µA. With the weight at 0 the far end of the stage is loaded by about 280 Ω across txp and txn. The model bench at ss on the extracted stage read −487 µA, 14.2 % of the main current (tap_off_share_pct).

## Cause
At TAP 0 the retimer holds ten low, and the tap pre-driver then pulls all four tap gate nets to vdd (tgate_np and tgate_nn at 1.80 V, tgate_pp and tgate_pn at 1.79 V). The tap stage's PMOS switches are off, but both NMOS switches are on. Their sources share the tail node ttn, whose units are off, so the two switches connect txp to txn in series (ttn sat at 0.84 V).

## Fix
Each tap NMOS switch now reaches the tail node through its own NMOS source switch (w=45 l=0.15, about 14 ohm), gated by tap_on, the OR of the two segment enables. With TAP 0, or with en low, both source switches open, so txp and txn are no longer joined, while the pre-driver still draws nothing. The PMOS side needs no switch, because the pre-driver's off state leaves the PMOS gates high. The model bench keeps its check that the tap delivers at most 2 % of the main current at TAP 0 (tap_off_share_pct).

## Run
`characterise.run_deck("model_tap", ...)` on the tt header of the model bench and a flat netlist of the schematic cells, in `/work/runs/tapmodel/dev/tapdeck`, with the tap pre-driver of commit 25ca2b5. At ss, `signoff sim signoff/lane.toml model --corner ss --out /work/runs/tapmodel/model_ss` on commit e21f021.

After the fix, `LANE_BLOCKS=model_tap signoff sim signoff/lane.toml model --corner tt` on the working tree of the tap integration read a held tap current of −0.000001 µA at TAP 0 and −247, −411 and −653 µA at TAP 1, 2 and 3.

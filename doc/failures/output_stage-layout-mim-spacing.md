# Output stage layout: top-plate tabs too close to the MIM capacitors

## What was seen

The first drawing of the output stage matched the schematic in LVS but failed DRC. KLayout reported 8 capm.2b_a errors (met3 within 1.2 um of a MIM bottom plate) and Magic 48 capm.11 errors (MIM capacitor spacing to unrelated metal3 under 1.34 um), all at the tabs under the delay and trim capacitors.

## Cause

Each top plate was brought out on met4 and dropped to met3 through a via3 pad whose met3 stood 0.8 um below the capacitor. That met3 belongs to the top plate's net, so the rule sees it as unrelated metal3 beside the bottom plate.

## Fix

The via3 pad was moved down so that its met3 stays 1.6 um clear of the capacitor, and the track field under the capacitors now starts 3 um below them. Both decks then passed.

## Run

`signoff run` with `--only drc,lvs,pex` on a configuration that holds output_stage alone at the four locked corners, before and after the change.

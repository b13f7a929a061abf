# Output stage: gate diode current from a source of its own

## What was seen

In one draft, each Gm2 PMOS gate diode had its own PMOS source from pbias (w=1.5 um, l=0.5 um) and its own NMOS sink from nsink (w=4 um, l=1 um), both meant to carry 5.5 uA. With data held, the source gave 6.6 to 7.3 uA and the sink 4.3 to 5.7 uA. The difference, 1.7 to 2.8 uA on the txp leg, ran through the NMOS shift resistor and R_D into the pad. The first shift current had only 0.1 to 0.5 uA of such a difference on that leg (tt, ss_cold and ff, 125 C, 1.71 V, high passives).

## Cause

The pbias and nsink diodes are drawn with 12 um and 8 um fingers. A 1.5 um PMOS and a 4 um NMOS are in other width bins and carry a different current per um, so the source and the sink did not match each other.

## Fix

One PMOS source of the unit's own finger shape (w=6 um, l=0.5 um) now feeds both shifts of a leg, and two NMOS sinks of one 8 um finger each, the same finger as the nsink diode, take the current back. The NMOS gate shift resistor was doubled to 22.6 kohm for its 11 uA. The remaining difference is 0.9 uA or less on the txp leg and 0.8 to 2.3 uA on the txn leg (1.3 to 1.7 uA with the first shift), except at ss, 1.71 V, -40 C with low passives, where the diode's sink reaches the edge of saturation and the txp leg reads 1.7 uA.

## Run

A scratch operating-point deck of the output stage block deck without its transient (pre-driver, stage, CMFB, DAC, pads and ladder, data held, DC code search), on the schematic at the locked corners and the crossings, in /work/runs/gm2/scratch/op (cfinal for the draft, cfin2 for aa640d2, cand0 for 9d97048).

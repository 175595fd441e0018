# juris_comparator: the ready gate gave the latch an offset

## Symptom

In the first cut the offset at codes 15 and 16 was +0.53 mV and +3.78 mV at tt, so the trim was centred 2.2 mV away from zero although the schematic has no intended asymmetry.

## Cause

RDY was a plain NAND of the two StrongARM outputs. One output drove the upper NMOS of the series pair and the other the lower one, and the two gates load their nets differently. A few femtofarads of difference on the latch outputs, divided by the preamplifier gain, was enough.

## Fix

The ready gate has two series pairs in parallel with the inputs in both orders, so each latch output sees one upper and one lower gate. Without any ready gate the offsets were -1.72 mV and +1.72 mV, and the symmetric gate gave the same.

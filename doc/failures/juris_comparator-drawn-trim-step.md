# juris_comparator: trim step too small on the drawn cell

## Symptom

With the plates split per column and xfixp and xfixn still 5.75 um, comparator_trim gave these steps on the extracted cell.

| Corner | Temperature | Smallest | Largest |
|---|---|---|---|
| slow | -40 C | 1.25 mV | 1.53 mV |
| tt | 27 C | 1.50 mV | 1.78 mV |

## Cause

The drawn wiring adds 80 fF to intp and 93 fF to intn, more than the 54 fF of the fixed capacitors. No size of xfixp and xfixn alone can bring the step back.

## Fix

Shrinking xfixp and xfixn to 2 um, the smallest that Magic's generator draws, brought the steps to 1.70 mV (slow, -40 C) to 2.03 mV (fast, 85 C) with the 1.145 um unit, still too small. The trim unit is now 1.34 um (1.80 um2), drawn from the kit's KLayout PCell as before, in the layout and in ip/juris_comparator.spice. The two units of a column are 2.8 um apart, which keeps the upper unit's TopMetal1 clear of the intn bus. A 1.34 um unit with xfixp and xfixn at 2 um overshot the window at tt, so the fixed capacitors are now 2.8 um and the same on both nodes. The steps below come from `signoff sim signoff/juris_comparator.toml comparator_trim` on the extracted cell, and every code is monotonic.

| Corner | Temperature | xfix | Smallest | Largest |
|---|---|---|---|---|
| slow | -40 C | 2 um | 2.15 mV | 2.53 mV |
| tt | 27 C | 2 um | 2.45 mV | 2.88 mV |
| fast | 85 C | 2 um | 2.30 mV | 2.68 mV |
| slow | -40 C | 2.8 um | 2.05 mV | 2.43 mV |
| tt | 27 C | 2.8 um | 2.40 mV | 2.78 mV |
| fast | 85 C | 2.8 um | 2.20 mV | 2.58 mV |

The window is 2.05 mV to 2.80 mV, the top set by the converter's trim bench, which refers the same step to the converter input about 9% higher and must stay under 3.0 mV. The largest step is at tt, not at fast, so tt bounds the unit from above. With 2.8 um fixed capacitors the smallest step at slow and -40 C sits on the lower edge and the largest at tt is 0.025 mV under the upper edge, while the bench resolves a step to 0.05 mV. The window has no room left for a further size change, and less wiring on intp and intn is the way to gain margin. Slow at 85 C and fast at -40 C were not run.

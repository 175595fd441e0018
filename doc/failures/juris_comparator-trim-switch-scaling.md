# juris_comparator: trim bits did not scale with their switches

## Symptom

With one-finger trim switches of 0.3 µm times 2^i, the carry from code 15 to 16 was 3.69 mV against a mean step of 3.34 mV at tt and 85 C. At the fast corner the carry from 7 to 8 was 4.13 mV against about 3.2 mV.

## Cause

An off switch leaves its capacitor in series with the junction and overlap capacitance of the switch drain, so the residue of each bit depends on that parasitic. The kit's junction formulas for one finger include a fixed perimeter term, so the small switches carried relatively more parasitic and the low bits lost more weight than the high ones. Junction capacitance grows with temperature, hence the worse carry when hot.

## Fix

Every bit switch is built from two 0.15 µm fingers per unit capacitor (ng = 2^(i+1), with the kit's multi-finger areas), so drain area and perimeter scale exactly with the number of units. The carry is now within 0.1 mV of the mean step at every corner.

# juris_dac: switch oxide sees slightly more than VDD

## Symptom

dac_settle prints oxide_v, the largest gate-to-plate voltage of any reference switch during the test. It exceeds VDD at every corner we ran:

| Corner | VDD | oxide_v |
|---|---|---|
| tt | 1.20 V | 1.268 V |
| slow | 1.08 V | 1.156 V |
| fast | 1.32 V | 1.409 V |
| ss, 85 C, 1.08 V, cap wcs | 1.08 V | 1.145 V |
| ff, -40 C, 1.08 V, cap bcs | 1.08 V | 1.141 V |

At tt the worst device is the MSB switch pair, whose plate dips to -69 mV while its NMOS holds it at VREFN with the gate at VDD. At slow the worst devices are the NMOS switches of the small bits, whose gates rise to 1.157 V.

## Cause

Two transient effects add up:

- When another bit falls, the floating top plate falls with it and pulls every plate held at VREFN below ground by the current times the NMOS on-resistance. On the bit 8 step the MSB plate dips to -69 mV at tt.
- A switch gate that is high is kicked above VDD by feedthrough from a rising D edge (100 ps) before the NOR pulls it down, by up to 46 mV at tt and 77 mV at slow. The small cells see the most.

The gate bump stays more than 20 mV above VDD for less than 60 ps. The plate dip stays below -20 mV for up to 0.8 ns at tt and 1.2 ns at slow. The VDD node itself moves by less than 1 mV.

## Status

Not fixed. A wider NMOS on bits 9 and 8 reduces the dip in proportion to its width, and slower D edges reduce the gate bump. Whether a transient excursion of this size is acceptable under the project's oxide rule has to be decided before either is done.

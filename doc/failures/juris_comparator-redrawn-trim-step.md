# juris_comparator: trim step on the redrawn cell

## Symptom

With the schematic's estimated wire loads (40 fF on intp and intn) the trim steps were 2.475 mV to 2.6 mV at tt. On the cell redrawn for that schematic, `signoff sim signoff/juris.toml comparator_trim --corner tt` gives even steps that all lie under the 2.0 mV floor.

| Temperature | step_min_mv | step_max_mv | step_mean_mv |
|---|---|---|---|
| -40 C | 1.70 | 1.975 | 1.835 |
| 27 C | 1.65 | 1.925 | 1.805 |
| 85 C | 1.65 | 1.875 | 1.763 |

## Cause

The drawn wiring is 93.6 fF on intp and 94.7 fF on intn, from `signoff extract`. About 23 fF of each is the pair's own drain stripes against their sources, 28 fF goes to VSS on the tracks and shields, and 20 fF lies between intp and intn. The trim plates carry wiring of their own as well, 0.6 fF to 1 fF to VSS each plus their couplings to the buses and to each other, so an open unit still leaves part of its capacitance on its node.

We reran codes 0, 1, 2, 29, 30 and 31 at 27 C on copies of the extracted netlist.

| Netlist | Mean step, code 0 to code 31 |
|---|---|
| no wiring capacitors | 3.1 mV |
| wiring on intp and intn only | 2.46 mV |
| wiring on intp, intn and the plates | 1.85 mV |
| all wiring (the drawn cell) | 1.81 mV |
| all wiring, xfixp and xfixn 2 um | 1.97 mV |
| all wiring, 1.45 um units | 2.10 mV |
| all wiring, 1.5 um units, xfixp and xfixn 2 um | 2.44 mV |

The last three change only the device sizes in the netlist, so a drawn array with larger units would carry somewhat more plate wiring.

## Fix

None in the layout alone. The fixed capacitors alone cannot bring the step back, because even 2 um ones leave it under 2.0 mV, so the trim units were enlarged and the array redrawn for them, with xfixp and xfixn at 2 um.

With 1.5 um units, `signoff sim signoff/juris.toml comparator_trim --corner tt` on the redrawn cell gave the following (1907 CPU s).

| Temperature | step_min_mv | step_max_mv | step_mean_mv | offset_mv |
|---|---|---|---|---|
| -40 C | 2.2 | 2.575 | 2.398 | 0.33 |
| 27 C | 2.15 | 2.525 | 2.360 | 0.45 |
| 85 C | 2.1 | 2.475 | 2.306 | 0.53 |

The drawn steps spread more over the codes than the schematic's (2.475 to 2.6 mV at tt), and on the schematic the smallest steps at slow and -40 C and at fast and 85 C are about 0.88 and 0.9 times those at tt. Scaled alike, the 1.5 um unit would leave about 1.9 mV there. The unit was then made 1.57 um, which `signoff sim signoff/juris.toml comparator_trim --corner slow` and `--corner fast` put at 2.05 to 2.775 mV at slow (2016 CPU s) and 1.95 to 2.525 mV at fast (1871 CPU s), the smallest at fast and 85 C under its floor. The unit is now 1.61 um, which scales the step by about 1.047, for a smallest step near 2.04 mV and a largest near 2.9 mV. The figures of the cell as built are in doc/comparator.md.

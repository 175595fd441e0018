# juris_comparator

## Design

The comparator is a preamplifier that integrates onto two small capacitors, a StrongARM latch on the integrated difference, two inverters a side and an SR latch that holds the decision for the logic. The 5-bit offset trim switches MIM units onto the integrating nodes intp and intn.

- A Vgs-over-R loop of 1 uA (xb1, xb2, xrb) sets pbias. Its current falls with temperature, which keeps the pair's I·Rdeg + I/gm, and so the trim step, nearly flat.
- Two split PMOS tails feed the input pair's sources through switches, with Rdeg (rhigh, 2/0.8 um) between the sources. The pair runs in weak inversion for headroom at 1.08 V.
- The tails run while CMPCLK is high and neither side of the latch has fallen. A NOR of decp and decn stops them as soon as the latch has decided.
- The integrators are reset to VSS while CMPCLK is low, and the reset is released two gates after the tails start, so that the tail switches' charge is sunk first.
- The latch's outputs and its middle nodes are precharged to VDD. The SR latch's state-dependent load is kept off the latch by the inverters.

Every internal node returns to one state before each integration, whatever the last decision was:

| Node | State before each integration | Held by |
|---|---|---|
| srcp, srcn | a level set by the present input | trickle of 1/400 of the tail current (xtrickp, xtrickn) through the pair into the reset integrators |
| wells of the pair | VDD | tied |
| tailp, tailn | VDD | tails with their switches off |
| intp, intn | VSS | xresetp, xresetn |
| latp, latn, midp, midn | VDD | xprep, xpren, xpremp, xpremn |
| pbias | its DC level | xcbias, 24 x 24 um |

The dummies xdummyswp and xdummyswn turn on as the tail switches turn off and take back their channel charge. Without them a late decision leaves the sources and integrators over VDD.

A start-up aid pulls pbias down until a small copy of the tail current lifts biasok, and then draws nothing (doc/failures/juris_comparator-option-a-bias-start.md).

## Choice

The first comparator held its last decision in the latch's middle nodes, which had no precharge, in the input pair's floating sources after a large input, and at slow in the front end's top plates (doc/failures/juris_comparator-memory.md). We considered two ways to give every node of the preamplifier one state before each integration:

- (a) keep a static bias and reset the nodes, which qualifies only with a static current under an eighth of the dynamic current;
- (b) a dynamic-bias preamplifier with a capacitor tail charged in reset, which qualifies only with a tail level of falling temperature coefficient from a reference of about 1 uA.

Option (b) was screened on the schematic and dropped. A tail charged to VDD gives a step of 1.33 mV at slow and -40 C, and the steps over the corners spread by 1.95 times against the window's 1.5. A level generator that could recentre it needs about 8 uA from a 1 uA reference (doc/failures/juris_comparator-capacitor-tail.md).

Option (a) was built. Its static current is the bias loop and the trickle. On the schematic the comparator bench (`signoff sim signoff/juris.toml comparator --corner tt --schematic`) gives 29.54 uA clocked as in a conversion and 1.94 uA with the clock held low (idle_ua), so the static current is 7% of the dynamic 27.6 uA, under the eighth that option (a) is allowed. At a quarter of the rate the comparator would draw about 1.94 + 27.6/4 = 8.8 uA, 30% of its full-rate current.

comparator_trim on the schematic before the cell was drawn (`signoff sim signoff/juris.toml comparator_trim --corner CORNER --schematic`, with estimated wire loads of 40 fF on intp and intn, 1.34 um trim units and 4 um fixed capacitors), in mV at the comparator input:

| Corner | Temperature | Smallest step | Largest step | Carry step | Mean step | Offset at code 16 |
|---|---|---|---|---|---|---|
| tt | -40 C | 2.5 | 2.6 | 2.55 | 2.544 | 0.02 |
| tt | 27 C | 2.475 | 2.6 | 2.55 | 2.544 | 0.02 |
| tt | 85 C | 2.475 | 2.575 | 2.5 | 2.518 | 0.02 |
| slow | -40 C | 2.175 | 2.35 | 2.35 | 2.263 | 0.02 |
| slow | 27 C | 2.425 | 2.575 | 2.55 | 2.513 | 0.02 |
| slow | 85 C | 2.575 | 2.7 | 2.6 | 2.618 | 0.02 |
| fast | -40 C | 2.325 | 2.4 | 2.35 | 2.353 | 0.02 |
| fast | 27 C | 2.275 | 2.375 | 2.3 | 2.308 | 0.02 |
| fast | 85 C | 2.225 | 2.3 | 2.25 | 2.265 | 0.02 |

The steps lie within 2.175 to 2.7 mV over the nine points, and at tt they move by 0.03 mV from -40 to 85 C. On the same schematic the memory bench read 0.052, 0.023 and 0.032 mV at tt, slow and fast (comparator_memory, at most 0.2 mV).

## Drawn cell

The cell is drawn by layout/juris_comparator.tcl. The latch block and the input pair are mirrored about the centre line, the pair as ABBA fingers in one VDD well with dummies at the ends, and the trim columns alternate intp and intn about the same line. The intn bus crosses the plate straps of every trim column, so the intp track in the lower channel is drawn 17.5 um longer to match it. `signoff extract signoff/juris_comparator.toml juris_comparator` gives these wiring capacitances:

| Nets | p side | n side |
|---|---|---|
| intp, intn | 95.9 fF | 97.1 fF |
| latp, latn | 17.8 fF | 17.7 fF |
| midp, midn | 13.3 fF | 12.8 fF |
| srcp, srcn | 46.0 fF | 46.3 fF |

The drawn wiring on intp and intn is more than twice the 40 fF estimate, and it shrank the trim step under 2.0 mV until the units grew from 1.34 to 1.61 um and the fixed capacitors shrank from 4 to 2 um (doc/failures/juris_comparator-redrawn-trim-step.md). A trim line that coupled into the bias spine (doc/failures/juris_comparator-trim-line-bias-coupling.md) and a latch node that stayed over VDD at slow (doc/failures/juris_comparator-latch-precharge-oxide.md) were found and mended on the drawn cell.

The figures below come from `.ci/run` on a clean clone of commit 7aa9426, on the extracted cell. Steps and offsets are at the comparator input, the memory and trim range at the converter's input.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Smallest trim step, -40, 27, 85 C | 2.4, 2.35, 2.3 mV | 2.15, 2.35, 2.45 mV | 2.15, 2.1, 2.0 mV | at least 2.0 mV |
| Largest trim step, -40, 27, 85 C | 2.875, 2.775, 2.725 mV | 2.525, 2.775, 2.875 mV | 2.625, 2.525, 2.425 mV | at most 3.0 mV |
| Offset at code 16, no mismatch, -40, 27, 85 C | 0.29, 0.37, 0.45 mV | 0.21, 0.37, 0.49 mV | 0.10, 0.18, 0.29 mV | |
| comparator_memory | 0.117 mV | 0.072 mV | 0.110 mV | at most 0.2 mV |
| decision_time (juris_comparator.toml) | 1.74 ns | 2.84 ns | 1.34 ns | at most 3 ns |
| oxide_time_comparator | 0.91 ns | 1.53 ns | 0.63 ns | at most 2 ns |
| Supply current, clocked as in a conversion | 42.9 uA | 41.9 uA | 42.1 uA | |
| Supply current, clock held low | 1.95 uA | 1.91 uA | 1.95 uA | |
| Input-referred noise (.noise estimate) | 141 uV | 111 uV | 168 uV | at most 350 uV at fast |
| bias_startup | 273 ns | 201 ns | 424 ns | at most 1000 ns |

trim_range, from the trim bench's five mismatch samples at tt, is 37.1 to 45.4 mV against its 28.3 mV floor.

The drawn wiring raises the comparator's clocked current from 29.5 uA on the schematic to about 42 uA, so the converter draws about 45 uA at tt, over the 25 uA aimed for. The static current stays under 5% of the dynamic, and a quarter of the rate would draw about 1.95 + 40.9/4 = 12.2 uA in the comparator.


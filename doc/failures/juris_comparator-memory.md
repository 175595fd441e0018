# juris_comparator: the trip point remembers the decision before it

## Symptom

The memory bench (juris/memory.py) finds the trip point at mid-scale on the trim bench's reduced array and drawn core, at reltol 3e-5, after nine histories. A history is the step just before every judged step: a decision from +40 mV or -40 mV at the converter's input, one from full scale (+850 mV or -850 mV), or a late decision. The late decision is a step at the judged trip point itself, made after a step at +40 mV so that its sign is fixed. It leaves OUTP high at tt and fast and low at slow.

The trip points below, in mV at the converter's input, come from `/usr/bin/time -v signoff sim signoff/juris.toml memory --corner CORNER`, run for tt, slow and fast one at a time.

| Code | History | tt | slow | fast |
|---|---|---|---|---|
| 16 | +40 mV | 8.228 | 5.272 | 9.132 |
| 16 | -40 mV | 7.745 | 6.962 | 8.838 |
| 16 | late | 7.756 | 6.186 | 8.829 |
| 16 | +850 mV | 8.157 | -164.896 | 9.975 |
| 16 | -850 mV | 9.501 | 176.567 | 9.818 |
| 0 | +40 mV | 51.672 | 43.895 | 51.248 |
| 0 | -40 mV | 51.812 | 46.344 | 51.354 |
| 31 | +40 mV | -32.994 | -31.633 | -30.652 |
| 31 | -40 mV | -33.362 | -29.826 | -30.866 |
| | memory_mv | 1.756 | 341.463 | 1.146 |
| | Steps, CPU | 69, 13.6 min | 108, 26.0 min | 79, 14.4 min |

comparator_memory (at most 0.2 mV) fails at every corner, and the largest spread is at code 16 at each. There the two signs from 40 mV differ by 0.48 mV at tt, 1.69 mV at slow and 0.29 mV at fast. The full-scale histories move the trip point further at every corner, and at slow by about 170 mV either way. At codes 0 and 31 the two signs from 40 mV differ by 0.14 and 0.37 mV at tt, 2.45 and 1.81 mV at slow, and 0.11 and 0.21 mV at fast, and at code 0 the trip point after -40 mV lies above that after +40 mV at every corner.

## How the bench reads a trip point

Each judged step follows its forcing step, or two steps for the late history. After each judged step the bench keeps V(latp) - V(latn) and V(intn) - V(intp) on a 50 ps grid from the firing instant. The next input comes from the line through the nearest judged points, read at the latest instant at which the latch still grows in proportion to its input. A search ends when two judged decisions of opposite sign lie at most 0.1 mV apart, and the trip point is read from the latch between them. The integrators alone cannot place the trip point, because at tt they hold none of the memory (see below).

CPU time is user plus system time from `/usr/bin/time -v`, which covers the whole run since ngspice runs inside the bench's own process. Every corner is over the 12 CPU minutes aimed for. A step costs 11 to 14 CPU s here with other benches running on the machine, and most searches take 2 to 6 judged steps. The first search at code 16 starts from no earlier readings, each late judged step costs three steps, and at slow the late search ran twice (its first forcing input lay 0.78 mV from the trip point) and the search after +850 mV took 13 judged steps to reach -165 mV.

## Cause

We probed with the bench itself, which saves every node below when MEMORY_PROBE is set:

- `MEMORY_PROBE="nodes 8.0" signoff sim signoff/juris.toml memory --corner tt` judges 8.0 mV at code 16 after each history and prints every node when PT falls, which ends tracking, and when the comparator fires.
- `MEMORY_PROBE="reset HISTORY GUESS NET=VOLTS ..."` finds the trip point of one history at code 16 with comparator nets tied to fixed voltages through 50 ohm switches, from 1 ns after SAMPLE falls to 0.3 ns before the comparator fires, in judged steps only.
- `MEMORY_PROBE="track HISTORY GUESS topp=vcm topn=vcm"` ties the top plates to VCM in the same way from 1 ns after SAMPLE rises to 0.5 ns before it falls.

The probed nodes were intp, intn, latp, latn, midp, midn, latchs, srcp, srcn, tailp, tailn, tailon, pbias, decp, decn, setp, setn, OUTP, OUTN, topp and topn. Those in the table differ between histories when the comparator fires. The rest are equal within about 1 mV: the integrators are reset to within 0.2 mV of ground, latp and latn are precharged, decp and decn are low, setp and setn are high, the tails are off at VDD, and pbias moves by at most 1.04 mV (at fast). OUTP and OUTN hold the last decision.

| Corner, judged input | Node at firing | +40 | -40 | Late | +850 | -850 |
|---|---|---|---|---|---|---|
| tt, 8.0 mV | midp - midn | -3.64 mV | +10.64 mV | +9.68 mV | +15.45 mV | -15.93 mV |
| | latchs | 75.8 mV | 61.9 mV | 81.0 mV | 175.0 mV | 179.8 mV |
| | srcp, srcn | 567.9 mV | 566.0 mV | 568.3 mV | 317.0 mV | 315.9 mV |
| | topp - topn | -7.70 mV | -7.69 mV | -7.70 mV | -7.72 mV | -7.67 mV |
| slow, 6.1 mV | midp - midn | -8.54 mV | +15.83 mV | -6.66 mV | +35.52 mV | -32.57 mV |
| | latchs | 27.2 mV | 15.2 mV | 37.1 mV | 164.8 mV | 175.1 mV |
| | srcp, srcn | 633.8 mV | 632.3 mV | 634.5 mV | 540.8 mV | 588.0 mV |
| | topp - topn | -6.85 mV | -4.63 mV | -5.93 mV | -112.62 mV | +105.18 mV |
| fast, 9.0 mV | midp - midn | -0.36 mV | +6.76 mV | +6.61 mV | +1.21 mV | +4.59 mV |
| | latchs | 114.5 mV | 102.9 mV | 115.9 mV | 203.3 mV | 202.7 mV |
| | srcp, srcn | 466.3 mV | 465.1 mV | 467.3 mV | 202.9 mV | 201.8 mV |
| | topp - topn | -8.63 mV | -8.63 mV | -8.63 mV | -8.63 mV | -8.63 mV |

The table was made by `MEMORY_PROBE="nodes 8.0"` at tt, `"nodes 6.1"` at slow and `"nodes 9.0"` at fast. Three things hold the last decision.

### The latch's middle nodes, at every corner

midp and midn have no precharge. A decision discharges both to ground, and in reset they recharge towards VDD less a threshold only through xlnp and xlnn, whose gates are the latch outputs. The side whose output fell starts later, and the last part of the recharge is in weak inversion, so the two reach the next firing several millivolts apart with a sign set by the last decision. latchs, the latch's tail node, is not reset either.

With midp and midn held at 0.86696 V and 0.87060 V, their values after +40 mV, the trip point at tt after -40 mV moves from 7.745 mV to 8.228 mV, which is the trip point after +40 mV (`MEMORY_PROBE="reset -40 7.74 midp=0.86696 midn=0.87060"`). At tt the middle nodes therefore carry all of the memory from 40 mV, and the integrators, which start every integration from ground, carry none of it.

### The input pair's sources, after full scale

After a full-scale decision srcp and srcn are 250 mV lower at tt and 263 mV lower at fast when the comparator fires. In reset the sources float with their wells. We did not probe the forcing step itself, but the likely cause is its top plate held far under VCM, which keeps one input device on and lets it pull the sources down. Once the top plates return to about 0.44 V the pair is off, so the sources stay low until the tails turn on.

With srcp and srcn held at 0.566 V, their value after -40 mV, the trip point at tt after -850 mV moves from 9.501 mV to 8.706 mV (`MEMORY_PROBE="reset -850 9.5 srcp=0.56598 srcn=0.56599"`). With midp and midn held at their values after -40 mV as well, it moves to 7.761 mV, within 0.02 mV of the trip point after -40 mV (`MEMORY_PROBE="reset -850 9.0 srcp=0.56598 srcn=0.56599 midp=0.87503 midn=0.86439"`). The sources and the middle nodes together account for the whole full-scale memory at tt.

### The top plates at slow, in the front end

At slow the top plates reach the hold with part of the last input still on them. After +850 mV topn is 544 mV when PT falls, 94 mV over VCM, and after -850 mV topp is 549 mV. After the two signs from 40 mV the top plates differ by 2.2 mV. The top switches of juris_frontend (24/0.13 um NMOS from TOPP and TOPN to VCM, gated by PT) have 0.63 V of gate drive over VCM at 1.08 V and -40 C, and do not bring a top plate back from its last hold voltage within the 0.75 cycle of tracking. At tt and fast the difference between the top plates is the same within 0.05 mV after every history.

With the top plates tied to VCM while they track, the trip point at slow after +40 mV moves from 5.272 mV to 6.238 mV (`MEMORY_PROBE="track +40 5.27 topp=vcm topn=vcm"`), and that after -40 mV from 6.962 mV to 5.614 mV (`"track -40 6.96 topp=vcm topn=vcm"`). The two signs then differ by 0.62 mV in the order seen at tt, which is the latch's share, so the top plates carry 2.3 mV of the opposite sign. The trip point after +850 mV moves from -164.9 mV to 5.123 mV (`"track +850 5.3 topp=vcm topn=vcm"`).

In a conversion the top plates end within about one LSB of VCM, so a forcing step that holds its input on the top plates for a whole step overstates this part. It lies in the front end, however, so a comparator that holds no memory will still fail comparator_memory at slow until the top plates are reset within tracking.

## Figure after the fix

The second comparator precharges midp and midn, holds the pair's sources with a trickle of the tail current and ties the pair's wells to VDD (doc/comparator.md). The trim and memory benches now track for as long as a conversion does, 3.5 cycles, so that the front end's top switches bring the top plates back to VCM at slow.

The trip points below, in mV at the converter's input, come from the memory bench in `.ci/run` on a clean clone of commit 7aa9426, on the redrawn cell.

| Code | History | tt | slow | fast |
|---|---|---|---|---|
| 16 | +40 mV | -0.228 | -0.100 | -0.066 |
| 16 | -40 mV | -0.223 | -0.105 | -0.069 |
| 16 | late | -0.218 | -0.102 | -0.062 |
| 16 | +850 mV | -0.335 | -0.171 | -0.172 |
| 16 | -850 mV | -0.334 | -0.173 | -0.171 |
| 0 | +40 mV | 44.337 | 39.699 | 38.445 |
| 0 | -40 mV | 44.363 | 39.702 | 38.476 |
| 31 | +40 mV | -41.847 | -37.277 | -36.005 |
| 31 | -40 mV | -41.807 | -37.272 | -35.965 |
| | memory_mv | 0.117 | 0.072 | 0.110 |
| | Steps, CPU | 63, 7.8 min | 55, 9.6 min | 65, 7.3 min |

comparator_memory (at most 0.2 mV) is met at every corner, against 1.756, 341.5 and 1.146 mV before. The two signs from 40 mV now differ by at most 0.04 mV at any code and corner. The full-scale histories still move the trip point at code 16 by 0.07 to 0.11 mV, alike for either sign, which is the largest spread at each corner. Since both signs move it alike, what remains follows the size of the last input and not its sign, and we have not probed it further.

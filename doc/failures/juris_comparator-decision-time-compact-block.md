# juris_comparator: decision time with a compact latch block

This is the second attempt at the decision time of the drawn comparator. The symptom, the cause and the first attempt are in juris_comparator-drawn-decision-time.md.

## Change

The StrongARM latch, its precharge devices, the latch buffers, the SR latch, the ready gate and the tail-enable devices gated by setp and setn are now one block right of the clock, trim and bias logic. Its NMOS row stays at the height of the logic row, and its PMOS row sits 14 um above it instead of 41 um. Between them is a channel of thirteen Metal4 tracks (6.5 um) with one track a net and no spines, in place of sixty tracks with a track on each side and a Metal5 spine for every shared net. Each NMOS stands under the PMOS of the same gate, so the straps that meet at one place belong to one net. The latch pairs keep their ABBA halves and dummies, and the input pair stays under the drops of intp and intn. Within the block:

- the devices are moved so that their channel edges meet the channel at one height, and the gate stacks stand 0.7 um past the last stripe, clear of the drain straps
- the reset inverter xclk3 sits beside the reset switches, so that reset runs 6 um instead of across both rows
- latp and latn each lie between two VSS tracks, with a VSS track between latn and clkd
- midp and midn take the top tracks of the lower channel, next to their row

Only intp, intn, clkd, tailon, tailon1 (to xtonn1 in the lower channel), VDD, VSS and the ports leave the block. The trim array and the integrating wiring are unchanged, apart from the shorter intp and intn tracks to the reset switches.

The wiring below comes from `signoff extract signoff/juris_comparator.toml`, on the layout of commit d9e4765 and on the block.

| Net | Before | Block |
|---|---|---|
| latp, latn | 27.6 fF, 30.3 fF | 15.0 fF, 14.8 fF |
| latp to latn | 7.7 fF | 3.9 fF |
| setp, setn | 37.5 fF, 33.6 fF | 10.6 fF, 10.8 fF |
| OUTP, OUTN, RDY | 18.3 fF, 20.2 fF, 16.5 fF | 5.8 fF, 5.1 fF, 4.1 fF |
| clkd | 45.8 fF | 18.8 fF |
| reset | 14.3 fF | 4.4 fF |
| intp, intn | 80.0 fF, 91.1 fF | 76.4 fF, 91.0 fF |

`signoff run signoff/juris_comparator.toml -j 2` passes DRC and LVS (170 devices and 13 ports match) and reports 876 fF of wiring, where the netlist of commit d9e4765 from `signoff extract` sums to 1029 fF. The decision times are below, with the figures of the previous layout from the table above.

| Corner | Schematic | Before | Block |
|---|---|---|---|
| tt | 1.34 ns | 2.49 ns | 1.94 ns |
| slow | 2.14 ns | 4.27 ns | 3.22 ns |
| fast | 0.95 ns | 1.75 ns | 1.38 ns |

The slow decision was probed by running the deck that `signoff sim signoff/juris_comparator.toml comparator_decide --corner slow` writes, with measurements added, on both netlists, each at its own trip point plus 0.88 mV.

| Step at slow | Before | Block |
|---|---|---|
| CLKC to reset released | 0.42 ns | 0.28 ns |
| reset released to latp at 0.9 V | 1.75 ns | 1.77 ns |
| latp from 0.9 V to half VDD | 0.35 ns | 0.22 ns |
| latp at half VDD to decp | 0.89 ns | 0.53 ns |
| decp to setp | 0.42 ns | 0.21 ns |
| setp to RDY | 0.42 ns | 0.22 ns |

Every step after the latch starts has lost 40 to 50 percent. The start of the latch, set by the integrators, has not moved, and the loser of a 0.88 mV decision still dips to 0.60 V before it recovers, so latp has to fall well below half VDD before the 0.3 um buffer switches. The row is still unmet at slow, by 0.22 ns. What is left in the block is mostly the height of the channel, which the 4 um tail fingers and the thirteen tracks of the logic set, and the 7.3 to 7.5 fF from latp and latn to VSS, much of it to the shields.

The same wiring sets the gate-oxide rows of benches/comparator.sp. `signoff sim signoff/juris.toml comparator --corner C` at each corner gives the following, worst gate net first.

| Corner | oxide_over_mv | oxide_over_ns | oxide_settled | Worst net |
|---|---|---|---|---|
| tt | 47.4 mV | 1.21 ns | 1 | latn (latp 39.6 mV, 1.19 ns) |
| slow | 81.2 mV | 4.64 ns | 1 | intn and intp (latn 49.5 mV, 1.77 ns; latp 43.6 mV, 1.76 ns; clkd 51.3 mV, 1.09 ns) |
| fast | 44.2 mV | 0.85 ns | 1 | latn (latp 36.2 mV, 0.84 ns) |

At slow latp, latn and clkd now come back under VDD within 2 ns. oxide_time_comparator stays missed there, where it was 4.75 ns, because intp and intn stay over VDD from the decision to the reset, as the drawn overshoot note describes, and their peak of 81 mV compares with 77 mV there. Every peak stays under 100 mV.

`signoff sim signoff/juris.toml comparator_trim --corner tt` keeps the trim step in its window at all three temperatures, and every code is monotonic.

| Temperature | step_min_mv | step_max_mv | monotonic | Untrimmed offset |
|---|---|---|---|---|
| -40 C | 2.40 mV | 2.825 mV | 1 | -7.75 mV |
| 27 C | 2.55 mV | 2.975 mV | 1 | -8.38 mV |
| 85 C | 2.60 mV | 2.975 mV | 1 | -8.73 mV |

The largest step is within 25 uV of its 3.0 mV limit at 27 and 85 C. intp has 3.6 fF less wiring than before, which raises the step, but the bench was not rerun on the previous layout, so the shift is not known. It was not run at slow or fast either.

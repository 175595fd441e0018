# juris_comparator: decision time on the drawn cell

## Symptom

On the schematic the decision time for a 0.88 mV input is 1.56 ns at tt and 2.58 ns at slow. On the first extracted layout it was 2.9 ns at tt and 4.3 ns at slow, over the 3 ns limit. The same layout lifted latp and latn up to 0.27 V over VDD at tt.

## Cause

Probes of one slow decision show where the time goes:

| Step | Schematic | Extracted |
|---|---|---|
| CLKC to reset released | 0.18 ns | 0.44 ns |
| Integration to 0.4 V | 1.24 ns | 1.21 ns |
| Integration to latp falling | 0.52 ns | 0.97 ns |
| latp to setp | 0.25 ns | 0.76 ns |
| setp to RDY | 0.13 ns | 0.45 ns |

The integrators are not the problem. The latch, buffer and ready nets carry 20 to 35 fF of wiring each, where the schematic estimated 1 to 5 fF. The logic channel between the NMOS and PMOS rows is 30 um tall, every shared net has a track on each side joined by a Metal5 spine, and the spines were first placed 0.6 um apart, which coupled OUTP to OUTN by 14 fF and setp to reset by 9 fF. The clkd track ran next to latp and latn, which coupled the clock edge into the floating latch nodes.

## Fix

Partial. The spines are now 2 um apart, every latch net lies between two static tracks, and the wide devices keep Metal2 only at the strapped end of each stripe. latp and latn carry about 25 fF and their overshoot fell to 95 mV and 152 mV. With xfixp and xfixn at 2 um, `signoff run signoff/juris_comparator.toml` gives the following.

| Corner | Schematic | Extracted |
|---|---|---|
| tt | 1.34 ns | 2.28 ns |
| slow | 2.14 ns | 4.06 ns |
| fast | 0.95 ns | 1.59 ns |

Doubling the reset, set and ready drivers gained only 0.26 ns at slow and was taken out again. The row stays unmet at slow until the latch, its buffers and the SR latch are drawn as one compact block, wired directly rather than through the channel.

The trim shields that took the clock edge off latp and latn (see the drawn overshoot note) add about 7 fF to each latch node and 17 fF to clkd. With them, the 1.34 um trim unit and 2.8 um fixed capacitors, `signoff run signoff/juris_comparator.toml` gives the following on the extracted cell.

| Corner | Extracted |
|---|---|
| tt | 2.49 ns |
| slow | 4.27 ns |
| fast | 1.75 ns |

The second attempt, the compact latch block, is in juris_comparator-decision-time-compact-block.md, and the third, on the tail current, in juris_comparator-decision-time-tail-current.md.

## The second comparator

The second comparator, drawn with its latch block mirrored about the centre line, meets the row. Its tails stop once the latch has decided, its buffers are wider and its ready gate is twice as wide as the first comparator's. `signoff sim signoff/juris_comparator.toml comparator_decide --corner slow` gives 2.82 ns on the cell with 1.57 um trim units and 2.84 ns with 1.61 um units and the wider latch precharge, as built (27 CPU s each). On the same cell with 1.34 um units, `signoff run signoff/juris_comparator.toml` gave 1.73, 2.82 and 1.32 ns at tt, slow and fast.

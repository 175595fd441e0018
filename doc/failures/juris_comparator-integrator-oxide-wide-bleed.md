# juris_comparator: the integrator bleed at 0.3/1 um

This is the third attempt at the gate oxide of the integrators at slow, after juris_comparator-integrator-oxide-bleed.md. The symptom, the cause and the way each screen was run are in juris_comparator-integrator-oxide.md.

## Change

The devices were redrawn at 0.3/1 um, which the generator draws cleanly. Each drain sits over the ch4 track that its node already has, and the source goes to a tap of its own. intp gains 1.25 fF, intn 1.0 fF and tailon 3.4 fF. `signoff run signoff/juris_comparator.toml -j 2` passes DRC and LVS. `signoff sim signoff/juris.toml comparator --corner slow` then meets the row:

| Figure at slow | As drawn | Attempt 3 |
|---|---|---|
| oxide_over_ns | 4.66 ns (intn) | 1.89 ns (latn) |
| intp, intn span | 4.66 ns | 1.01 ns |
| latn, latp span | 1.76 ns, 1.74 ns | 1.89 ns, 1.81 ns |
| oxide_over_mv | 82.0 mV (intn) | 51.9 mV (clkd) |
| idd_ua | 42.16 uA | 42.83 uA |
| tdec_ns of this bench | 2.87 ns | 2.91 ns |
| decisions_ok | 1 | 1 |

The decision time got worse at every corner:

| Corner | As drawn | Attempt 3 |
|---|---|---|
| tt | 1.933 ns | 1.968 ns |
| slow | 3.212 ns | 3.256 ns |
| fast | 1.367 ns | 1.403 ns |

The tt figure as drawn comes from the tt decide deck run on the netlist as drawn. The decide deck at slow split the loss. With the gates of the two devices tied to VSS it gives 3.232 ns, so the extra wiring and junctions on intp and intn cost 20 ps and the gate load on tailon cost 24 ps. The load slows the fall of tailon at the start of each cycle, so the tails start later. Doubling xtonn1, the CLKC device of the tail-enable stack, in the same netlist got back 29 ps of the 44 ps, to 3.227 ns. That was screened only and not drawn. latn also stays over VDD 0.13 ns longer, since it overshoots while the slower integrators rise, and it is within 0.11 ns of the limit.

## Result

Not fixed. The bleed meets oxide_time_comparator at slow, but the decision time at slow gets worse, so the circuit is left as it was. comparator_trim was not run on any attempt, and the comparator bench was not run at tt or fast. A fix that costs no decision time would need the bleed gated from a net with no timing load. An alternative is to keep the tails from charging the sources right up to the supply before a late decision, because the tailon edge then finds no headroom. The kick itself is a few tens of millivolts and cannot be avoided.

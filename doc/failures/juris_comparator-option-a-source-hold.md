# juris_comparator: sources held at VSS between decisions

## Symptom

The first way we tried to give the pair's sources one state before every integration was an NMOS from each source to VSS, gated by tailon, so that the sources sat at VSS whenever the tails were off. The comparator got slower and drew more current, and at slow its integrators stayed over VDD for longer than the oxide row allows. All figures are on the schematic with the estimated wire loads.

| Figure | Sources held at VSS | Trickle (as built) |
|---|---|---|
| comparator_decide tdec_ns, slow | 2.833 ns | 2.242 ns |
| comparator tdec_ns, tt | 1.918 ns | 1.433 ns |
| comparator idd_ua, tt | 35.47 uA | 29.54 uA |
| comparator idd_ua, slow | 36.37 uA | 29.21 uA |
| comparator oxide_over_ns, slow | 2.075 ns | 1.616 ns |

The held version was run as `signoff sim signoff/juris_comparator.toml comparator_decide --corner slow --schematic` and `signoff sim signoff/juris.toml comparator --corner tt --schematic` (and `--corner slow`) with xtrickp and xtrickn replaced by 0.5/0.13 um NMOS holds from srcp and srcn to VSS gated by tailon. The built column comes from the same commands on the netlist as committed.

## Cause

Each integration has to lift the whole source node (pair source junctions, tail switch, Rdeg and the 20 fF of wiring) from VSS to about 0.95 V before the pair conducts. At about 100 uA a side that takes most of a nanosecond, and the charge is thrown away at every decision.

## Fix

A trickle of 1/400 of the tail current (xtrickp, xtrickn, about 0.23 uA each at tt) runs from pbias through the pair into the reset integrators. Between decisions each source settles 0.15 to 0.25 V below its working level, at a level that only the present input sets, so an integration starts near its working point and no source node floats. The two trickles are about a quarter of the static current.

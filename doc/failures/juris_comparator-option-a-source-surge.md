# juris_comparator: sources left at VDD between decisions

## Symptom

With the tail switches removed, the tails charge the sources to VDD whenever no current can flow, which is a state that needs no static current. A PMOS switch between each pair drain and its integrator, gated by tailon, stopped the integration. The comparator became fast and cheap, but the trim step grew six times.

| Figure | Sources at VDD | Trickle (as built) |
|---|---|---|
| comparator_trim step_min_mv, tt, 27 C | 15.08 mV | 2.575 mV |
| comparator_trim step_max_mv, tt, 27 C | 16.93 mV | 2.650 mV |
| comparator_decide tdec_ns, slow | 1.437 ns | 2.242 ns |
| comparator idd_ua, tt | 23.98 uA | 29.54 uA |

The commands are `signoff sim signoff/juris.toml comparator_trim --corner tt --at temp=27 --schematic`, `signoff sim signoff/juris_comparator.toml comparator_decide --corner slow --schematic` and `signoff sim signoff/juris.toml comparator --corner tt --schematic`. The first column has the tails wired straight to srcp and srcn, no trickle or dummy devices, the pair drains on new nodes pairp and pairn, and 16/0.13 um PMOS switches from those nodes to intp and intn.

## Cause

When the switches close, each source falls from VDD to its working level, and the pair, which is in strong inversion at VDD, gives up its channel charge as well. That charge reaches the integrators as common mode before any differential signal has built up, so the latch fires with a small fraction of the signal it would otherwise see. The trim's capacitive imbalance acts on the whole common mode while the input acts only on the integrated part, so the step referred to the input grows. The dump scales with VDD minus the source level, so it would also spread the step over the corners. Sinking it in the integrator reset would hold the reset several tenths of a nanosecond longer at every decision.

## Fix

The sources are held near their working level by the trickle described in juris_comparator-option-a-source-hold.md, and the tail switches are kept.

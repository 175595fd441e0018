# juris_comparator: the integrators stay over VDD after a late decision

## Symptom

On the extracted cell, `signoff sim signoff/juris.toml comparator --corner slow` gives oxide_over_ns = 4.66 ns against the 2 ns of oxide_time_comparator. The longest records are intn and intp, and the peak of 82.0 mV is in intn. The same run gives idd_ua = 42.16, tdec_ns = 2.87 and decisions_ok = 1. tt (1.21 ns) and fast (0.85 ns) meet the row.

## Cause

We probed the deck that this command writes (build/signoff/juris.sim.comparator/spec/comparator/slow/run.sp). A copy saved srcp, srcn, tailp, tailon, setp, setn, reset, midp, midn and the supply current as well. It was run with `ngspice -b` and SPICE_USERINIT_DIR set to build/signoff/juris.sim.comparator/spice. The run reproduces the bench: intn peaks 82.0 mV over VDD and stays over for 4.66 ns.

The bench samples ±6 mV, and the cell's own trip point is close to -7 mV. The first and third conversions (-6 mV) are therefore about 1 mV from the trip point and decide late, while the second (+6 mV) decides early. One late decision at slow (cycle 6 of the first conversion, times after CLKC rises) runs as follows:

| Time | tailon | srcp | intp, intn | Event |
|---|---|---|---|---|
| 2.50 ns | 0.00 V | 0.982 V | 0.885, 0.897 V | latch regenerating |
| 3.00 ns | 0.00 V | 1.029 V | 1.022, 1.024 V | setn falls |
| 3.50 ns | 0.36 V | 1.079 V | 1.078, 1.078 V | tails still on, nodes at the VDD node (1.0788 V) |
| 4.00 ns | 0.87 V | 1.101 V | 1.100, 1.100 V | tail switches off |
| 4.50 to 7.75 ns | 1.06 to 1.08 V | 1.108 V | 1.108, 1.108 V | floating |
| 8.25 ns | 1.06 V | 1.053 V | 1.037, 1.040 V | reset pulls them down |

The cause is confirmed, with one addition. The tails run until the latch has resolved, so after a late decision the integrators and both sources have already been charged to the supply. tailon takes about 1 ns to rise, since the 1 um pull-up drives both 30 um switch gates. As it rises it couples through xswp and xswn into the sources, which are floating once the switches open, and the input pair carries the step on to intp and intn. All four nodes end 29 mV over the VDD node. Nothing discharges them until the reset, so each span runs from the decision to the reset. The record counts |intn - midn|, and midn sits at 0 after the decision and dips to -50 mV when the clock falls, which makes the 82 mV peak. In the second conversion the same step lifts the integrators from about 0.99 V and 0.92 V only to 1.054 to 1.062 V, which is under VDD.

## Attempts

Each screen below appended devices to the extracted juris_comparator in a copy of that deck and ran it to 480 ns, which covers the first conversion, where the spans are longest. The charge is the supply charge over cycle 8 of that conversion, 959 fC on the cell as drawn. The decision times come from the deck of `signoff run signoff/juris_comparator.toml` at slow (comparator_decide), run in the same way on a given netlist. On the cell as drawn, that deck gives 3.212 ns at slow.

### 1. Pull-downs through a clocked stack, screened only

An NMOS gated by tailon, in series with one gated by clkd, on each node. Pulling the integrators to ground turned off the latch input pair and left the low latch output floating, and it was kicked below ground. Pulling the sources to ground left them at 0 V for the next integration, which then ran longer. Weak long devices on the sources did better, but they cost supply charge.

| Screen | intp, intn span | latn, latp span | Other | Charge |
|---|---|---|---|---|
| 0.5/0.13 um on intp, intn | 0.80 ns | 2.63, 3.32 ns | clkd 79.8 mV, 2.46 ns | 973 fC |
| 0.5/0.13 um on srcp, srcn | 0.98 ns | 2.19, 2.19 ns | | not taken |
| 0.3/1 um on srcp, srcn | 0.96 ns | 1.93, 1.91 ns | | 1040 fC |
| 0.3/2 um on srcp, srcn | 1.44 ns | 1.78, 1.75 ns | | 979 fC |

The second and third attempts are in juris_comparator-integrator-oxide-bleed.md and juris_comparator-integrator-oxide-wide-bleed.md.

## Status

Not fixed. The bleed meets oxide_time_comparator at slow, but the decision time at slow gets worse, so the circuit is left as it was. comparator_trim was not run on any attempt, and the comparator bench was not run at tt or fast. A fix that costs no decision time would need the bleed gated from a net with no timing load. An alternative is to keep the tails from charging the sources right up to the supply before a late decision, because the tailon edge then finds no headroom. The kick itself is a few tens of millivolts and cannot be avoided.

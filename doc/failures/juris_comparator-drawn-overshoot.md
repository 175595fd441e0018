# juris_comparator: clock edge coupled into the drawn latch nodes

## Symptom

On the extracted cell, benches/comparator.sp at tt lifted latn 152 mV and latp 95 mV over VDD, against a limit of 100 mV.

## Cause

The extracted netlist put 2.5 fF between clkd and latn and 0.6 fF between clkd and latp, with 9.7 fF between latp and latn, on nodes of about 22 fF. When clkd rises the precharge devices open and both outputs float, so that share of the clock edge lands on them. In the logic channel the latch tracks were meant to sit between static trim tracks, but the trim tracks stopped at their inverters at the left end of the rows. Over the latch itself latp, latn and clkd therefore ran side by side 1 um apart.

## Fix

The TRIM0, TRIM1 and TRIM2 tracks now run the full width of both logic rows on each side of the channel, so each latch track has a static neighbour along its whole length. The extracted couplings fell to 0.86 fF (clkd to latn), 0.44 fF (clkd to latp) and 7.7 fF (latp to latn). Each latch node gained about 7 fF to the shields and clkd went from 29 fF to 46 fF.

The figures below are the largest gate-oxide voltage over VDD from `signoff sim signoff/juris_comparator.toml comparator` on the extracted cell, with the longest span over VDD.

| Gate net | tt | slow | fast |
|---|---|---|---|
| latn | 40 mV, 1.4 ns | 43 mV, 2.3 ns | 37 mV, 0.9 ns |
| latp | 32 mV, 1.6 ns | 39 mV, 2.6 ns | 27 mV, 1.1 ns |
| clkd | 33 mV, 1.4 ns | 41 mV, 2.3 ns | 29 mV, 0.9 ns |
| intp | 0 | 77 mV, 4.9 ns | 0 |
| intn | 0 | 77 mV, 4.8 ns | 0 |

Every peak is now under 100 mV and tt and fast meet the 2 ns limit, but at slow every net stays over VDD for longer than the 2 ns allowed. The intp and intn spans begin near the decision and end at the reset, which points at the integrators after the tails stop rather than at the clock coupling. This remains open.

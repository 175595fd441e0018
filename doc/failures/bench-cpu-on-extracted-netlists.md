# convert and trim: CPU ceilings missed on the extracted netlists

## Symptom

CI's time budget gives trim at most 3 CPU minutes a sample and convert at most 15 a corner, measured on the extracted netlists at slow. With the three drawn cells extracted, one trim sample at slow took 12.4 CPU minutes (55 steps, 13.5 s a step) and convert at slow took 30 CPU minutes (3.4 for its trim and about 26 for the eight conversions). At tt with the schematic comparator the same trim sample took 5 minutes.

## Cause

The drawn comparator draws every finger of its wide devices as a device of its own, so that the pairs can be interleaved with dummies. Its extracted netlist holds 276 MOS and 746 capacitors, against 85 MOS in the schematic, and the comparator switches at every step. The slow corner adds its own slower edges, which take more time points at reltol = 1e-4.

## Fix

Partial. The trim bench runs one transient a sample, its majority batches stop after two agreeing steps, and the offsets at codes 0 and 31 are searched to 0.5 mV, which took a sample from 86 runs to 51 to 55 steps. No reltol above 1e-4 is safe for the decisions (trim-decisions-at-default-tolerance.md), and the fingers must stay separate devices for matching, so the ceilings stay missed. CI takes longer than its 30-minute aim, and the CPU time of every bench is recorded in the README.

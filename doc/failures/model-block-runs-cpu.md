# spectrum: the model's block runs overran the bench's CPU budget

## Symptom

The spectrum bench has at most 5 CPU minutes a corner, block runs and model included. The first cut of the comparator search, the circuit and settings of comparator_trim.sp at codes 0, 16, 31 and one asked code, took 103 s at tt for 36 decisions, about 3 s each. The sampled-value transient, juris_adc with the comparator swapped for its input capacitance and nine levels of 70 ns, took 73 s at tt.

## Cause

A decision on the extracted comparator at reltol = 3e-5 takes about 190 time points, most of them after the latch has decided, since the read waits 7.6 ns for slow. The transient carried both schematic arrays, 2 x 2047 unit cap_cmim subcircuits each with its own series resistor and node, and a 0.5 ns step limit.

## Fix

- The comparator search runs at the header's reltol = 1e-4, as the converter's own trim does, with 8 halvings over ±40 mV at code 16 and 5 elsewhere, and each run stops once RDY is up. The four codes then took 41.5 s at tt and moved by at most 0.3 mV.
- The transient lumps each bit's units into one capacitor of the value that the .ac of the arrays measured, and runs with a 2 ns step limit. The nine top-plate differences moved by less than 1 uV, and the run took 33.7 s at tt.

The figures come from `signoff sim signoff/juris.toml spectrum --corner tt -j 2`, whose command log prints the CPU time of each block run.

# juris_phase: no operating point at ff, 1.32 V and -40 C with the short PT pull-up

## Symptom

In `make crossings` on 2026-12-21 the phase bench stopped at the crossing of ff devices, 1.32 V and -40 C: dynamic and true gmin stepping and source stepping failed, and the transient's operating point ended with "timestep too small" and trouble with node vcm. Its oxide rows therefore have no value at any crossing in doc/crossings.md. The other four crossings ran, with at most 25.3 mV over VDD for at most 0.54 ns.

## Cause

Not found. The failure follows the PT pull-up of juris_phase-pt-held-over-vdd.md. In a copy of the run deck of that crossing, with only that device edited in the extracted netlist, the operating point was found with 1.2/0.3 um and 2.4/0.3 um and not with 2.4/0.13, 2.4/0.15, 2/0.13 or 1.2/0.13 um. The circuit holds only inverters and the front end, so this looks like a convergence trap of the short PMOS at this crossing rather than a circuit with no operating point.

## Fix

None yet. A 2.4/0.3 um pull-up converges and, in the 30 ns slow deck of the pull-up note, kept PT over VDD for 1.53 ns. It would need the front end, phase, sample and overlap benches and the converter's rows run again. The case is listed in signoff/pending.

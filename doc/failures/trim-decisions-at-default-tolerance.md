# trim: decisions on a few millivolts flipped at the default tolerance

## Symptom

The first trim runs on the reduced array gave carry steps of +24 and -23 mV and trimmed offsets of up to 32 mV. Six equal sample-and-compare steps at +5 mV of input came out as low, high, high, high, high, low, although the top-plate difference before each decision was the same -4.8 mV.

## Cause

ngspice ran with trapezoidal integration and reltol = 1e-3. The preamplifier develops about 17 mV between its integrators for a 5 mV input, and the local truncation error allowed on a 1.2 V node at that tolerance is of the same order, so the latch resolved numerical error. Gear integration alone did not cure it.

## Fix

Every simulation runs with method=gear and reltol=1e-4, set once in the [spice] options of signoff/juris.toml, so that the command benches, which include the signoff header, get it too. The same six steps then decide alike at 0, +5 and -5 mV. A step costs about 4.5 s instead of 2.2 s.

# juris_comparator: code 16 was half a step off zero

## Symptom

With complementary trim bits alone, the offset at code 16 was +1.2 mV at tt, larger than the 0.88 mV input with which the comparator bench checks its decisions at code 16.

## Cause

Bit i puts 2^i units on one side or the other, so the difference between the sides runs from -31 to +31 units in steps of 2. Code 16 has 16 units against 15, one unit of imbalance, which is half a step.

## Fix

A dummy unit with its switch tied on sits at intn, and one with its switch tied off sits at intp, so code 16 has no imbalance and the codes span -16 to +15 steps. The bench offset at code 16 is 0.06 mV, the resolution of the search.

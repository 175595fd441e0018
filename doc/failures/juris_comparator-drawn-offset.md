# juris_comparator: systematic offset of the drawn cell

## Symptom

The first decision-time bench applied +-0.88 mV about zero. On the extracted cell every decision went to OUTP, and the bench reported no figure.

## Cause

The drawn integrating nodes differ by about 13 fF (intp 80 fF, intn 93 fF of wiring), mostly because the intn drains sit in two wells either side of the intp pair and are joined across it. At mid trim code this gives a systematic offset of -3.8 mV at tt with 5.75 um fixed capacitors, and -7.1 mV at tt, -5.9 mV at slow and -7.3 mV at fast with the 2 um ones now drawn, far larger than the 0.88 mV input.

## Fix

The trim removes this offset in use. benches/comparator_decide.sp first finds the trip point at mid code by 12 halvings of a DC input, then applies 0.88 mV either side of it and reports the slower decision.

# trim: a fresh ngspice run a decision cost more than the decision

## Symptom

The trim bench took 7 to 8 CPU minutes a sample. A single sample-and-compare step took about 5 s as its own run, of which about 1.8 s was loading, the operating point and the hold cycle in front of it.

## Cause

Every bisection step started ngspice again, and each run began with its own operating point and a whole hold cycle before its one decision.

## Fix

The bench holds one transient a sample in libngspice. It stops after each decision, alters the input, trim and data sources, and goes on. The library reads no .spiceinit, so the bench gives the lines of signoff's .spiceinit as commands before it loads the deck, or fails when the file is missing. Majority batches run two steps and repeat their answer when they agree, and the offsets at codes 0 and 31 are searched to 0.5 mV. A sample now takes 51 steps, about 5 CPU minutes at tt with the drawn front end, which is still above the 3 minutes that CI's time budget allows.

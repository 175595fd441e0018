# spectrum: the model's sine leaked into its neighbour bins

## Symptom

The first spectrum at tt failed its own coherence check: the bins next to the carrier stood at -21.7 dBc. The ideal parameters of `juris.model.ideal()` gave the same record, so the block runs were not the cause.

## Cause

The model's bench ran at `timescale 1ns/1ps`, which rounds the 7.8125 ns half period of the 64 MHz clock to 7.813 ns. A conversion then took 250.016 ns, and over 2048 conversions the sampling instants drifted 33 ns from the sine's own time base, enough to move a near-Nyquist tone off its bin.

## Fix

The bench runs at `timescale 1ns/1fs`. The ideal parameters then give 61.46 dB SNDR at -0.5 dBFS, the quantisation limit of 61.46 dB, and 79.6 dB SFDR.

A DC input file also lost its first value at time zero, since SAMPLE leaving X counts as a falling edge; the bench now takes a new input on a falling edge only out of reset.

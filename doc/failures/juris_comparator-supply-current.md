# juris_comparator: the integrators ran on after the decision

## Symptom

The comparator bench measured 47.1 µA average at tt for ten decisions in 250 ns, against a budget of about 40 µA.

## Cause

The tails kept running for the whole high half of the clock, so after every decision both integrators, both pair sources and the tail drains charged to VDD. That is about 0.8 pC per decision, against well under half of it needed to reach the latch threshold.

## Fix

The tail switches are driven by a NAND of CLKC and the two buffered latch outputs, so the tails stop as soon as either side of the latch has fallen. The NAND replaces the clock inverter on that path, so the tails turn on no later than before. The bench now gives 35.5 µA at tt, 36.8 µA at slow and 33.3 µA at fast, of which about 12 µA is the static bias.

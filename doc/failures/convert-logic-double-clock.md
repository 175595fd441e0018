# convert: the logic counted every clock edge twice

## Symptom

In the first run of juris_sar under d_cosim, SAMPLE rose one cycle early and fell on a rising edge, and cmp_clk fired on falling edges.

## Cause

The clock's adc_bridge had separate low and high thresholds (0.4 and 0.8 V). Between them the digital node is unknown, so every rising clock went 0, X, 1. Verilog treats both 0 to X and X to 1 as a posedge, so the counter advanced twice on each edge.

## Fix

Every adc_bridge into the logic has one threshold at VDD/2, so a digital input never passes through X. The reset is also driven low after time zero, because a reset that is already low when the simulation starts has no negedge and leaves the registers unknown.

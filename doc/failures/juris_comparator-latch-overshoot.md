# juris_comparator: StrongARM nodes rise above VDD

## Symptom

In an earlier sizing of the latch the StrongARM outputs reached 1.456 V at the fast corner (VDD 1.32 V), and the inner nodes midp and midn went 0.21 V above VDD at slow. The inverters and latch devices gated by these nodes then saw more than VDD across their oxide.

## Cause

The nodes float at VDD after the precharge opens. The integrator outputs rise under the input pair of the latch and couple through its gate-drain capacitance into midp and midn, which couple on into the opposite output through the cross-coupled NMOS. At the start of reset, the side that fell is pulled back to VDD and kicks the side that did not.

## Fix

Partial. midp and midn are no longer precharged (they rest at VDD minus a threshold, set through the cross-coupled NMOS, and both start every reset from 0 V after a decision), the precharge PMOS are 0.3 µm, the latch input pair is 4 µm and the cross-coupled pair was halved. A keeper on each output and an equalising PMOS across the outputs were tried and did not help (the equaliser raised the peak to 115 mV, by its own injection).

With decisions from a full-scale first input down to 0.88 mV, the worst gate oxide voltage is now 1.27 V at tt, 1.15 V at slow and 1.39 V at fast, 70 to 77 mV above VDD, on the devices gated by latp and latn. Elsewhere the clock and reset inverters have Miller bumps of 20 to 60 mV. The input pair sees at most 0.92 V at fast, because the tails stop after each decision. This remains open.

# juris_comparator: the tail drains dumped charge into the integrators

## Symptom

The trim step grew with the supply. At tt and 85 C it was 3.56 mV at 1.2 V and 5.69 mV at 1.32 V.

## Cause

While CLKC is low the tail switches are open and each tail pulls its drain to VDD. When the switches close, that charge rushes through the input pair before the source nodes settle. The surge is large and flows at high current density, where the pair splits current almost evenly, so it dilutes the capacitive imbalance that the trim relies on. Its size goes with VDD minus the operating drain voltage.

## Fix

The integrator reset is released two gate delays after the tail switches close (CLKC, clkb, clkd, reset), so the surge goes to ground. At 27 C the step became 2.44, 2.69 and 2.94 mV at 1.08, 1.2 and 1.32 V. A longer delay through slow inverters made things worse (1.56 mV at 1.32 V), because a slowly opening reset holds the outputs resistively, where the trim capacitors do not count. The release must be both late and sharp.

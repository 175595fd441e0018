# juris_comparator: a weak bleed on the integrators

This is the second attempt at the gate oxide of the integrators at slow. The symptom, the cause and the way each screen was run are in juris_comparator-integrator-oxide.md.

## Change

One NMOS, intp or intn to VSS, gated by tailon. It needs no clocked device: during the reset the reset switches already hold the same nodes, and at the start of a cycle tailon falls below the NMOS threshold before the reset is released. Screened at 0.15/1 um, it gives spans of 1.38 ns on intp and intn and 1.78 ns and 1.74 ns on latn and latp, a peak of 22.9 mV on the integrators and 969 fC. With the devices and no extra wiring, the decide deck gives 3.224 ns at slow.

We drew it in the resistor area above ch4, turned down onto the intp, intn, tailon and VSS tracks, with a substrate tap. At 0.15/1 um the kit generator's gate contact failed Cnt.d, M1.a and M1.b, and LU.b failed without the tap. LVS matched. The drop of intp lengthened its ch4 track, so intp gained 2.6 fF, intn 1.0 fF and tailon 3.3 fF. `signoff run signoff/juris_comparator.toml -j 2` gave a decision time of 3.245 ns at slow, and the trip point moved from -7.49 mV to -6.49 mV.

# juris_comparator: bias loop short of headroom at ss, bcs passives and -40 C

## Symptom

At the crossing of ss devices with bcs resistors and capacitors, 1.08 V and -40 C, the startup bench gave 1629 ns against 1000 ns (`make crossings`, doc/crossings.md). The 10 ns supply ramp settled in 105 ns. The late figure came from the 100 us ramp, where V(vref) entered its 5% window only 1.6 us after the supply's 90% point.

## Cause

This is not a slow start. The loop was on during the whole ramp, but it did not regulate until the supply reached 0.99 V. In the branch of xb4 and xb1 the loop node sits at V(vref) plus the Vgs of xb2, and with xb2 at 2/0.5 um that was 0.954 V at 1.08 V, so xb4 was in triode. A DC sweep of the supply on the extracted cell at that crossing gave the following, the 8/0.5 um columns with xb2 edited into the extracted netlist as one device.

| VDD | V(vref), xb2 2/0.5 um | V(loop), xb2 2/0.5 um | V(vref), xb2 8/0.5 um | V(loop), xb2 8/0.5 um |
|---|---|---|---|---|
| 0.93 V | 0.377 V | 0.910 V | 0.409 V | 0.889 V |
| 0.96 V | 0.397 V | 0.928 V | 0.429 V | 0.888 V |
| 0.99 V | 0.413 V | 0.942 V | 0.438 V | 0.875 V |
| 1.08 V | 0.435 V | 0.954 V | 0.443 V | 0.867 V |
| 1.32 V | 0.443 V | 0.945 V | 0.448 V | 0.857 V |

A 0.13 um xb2 made it worse, because its threshold rises with the source at V(vref).

## Fix

xb2 is now 8/0.5 um in two fingers, which lowers its Vgs by 95 mV at this crossing. V(vref) is within 5% of its level from 0.96 V up, and its level moves by 1.9%. The startup bench gives the following on the extracted cell, with the compact latch block of juris_comparator-drawn-decision-time.md drawn.

| Corner | settle_ns | Run |
|---|---|---|
| tt | 145.6 | `signoff run signoff/juris.toml` on 2026-12-21 |
| slow | 130.8 | the same |
| fast | 174.8 | the same |
| ss, bcs passives, 1.08 V, -40 C | 102.6 | `signoff sim crossings/juris_crossings.toml startup --corner ss_bcs_passives` |

The other four crossings were not rerun after the change.

# juris_comparator: latch node over VDD while the other side recharges

## Symptom

On the redrawn cell with 1.57 um trim units, `signoff sim signoff/juris.toml comparator --corner slow` gave oxide_time_comparator 2.19 ns against its 2 ns limit (174 CPU s). The longest record was on latn, with latp and clkd close behind, every cycle, 78 mV over VDD at the peak.

## Cause

A probe of the same deck around one falling clock edge at 586 ns showed the latch side that stays high (latn there) rise to 1.158 V while the side that fell recharges. The precharge devices xprep and xpren were 0.3 um wide, to keep their charge injection small. At slow the fallen side took about 1.5 ns to climb back to VDD, and on the way it pulled the high side up through the cross-coupled pair's gate-drain capacitance, which a 0.3 um PMOS could not hold down. The overshoot then decayed only as fast as that PMOS let it. clkd, the precharge gate, sits at ground then, so its oxide sees the same overshoot against latn.

## Fix

xprep and xpren are 0.6 um wide, which recharges the fallen side twice as fast and holds the high side twice as firmly. The same bench then gave 1.51 ns and a 71.8 mV peak at slow (174 CPU s), and the decision time at slow moved from 2.82 to 2.84 ns, which includes the trim units' growth from 1.57 to 1.61 um.

# juris_comparator: slow start of the 1 uA bias

## Symptom

To meet the static-current rule the bias runs at 1 uA, and the tail gate decoupling xcbias was enlarged to 24 x 24 um so that the tail drains kick pbias less. The bias then took over a microsecond to start, and the comparator bench's decisions in its first conversions came before the bias had settled.

| Figure | No start-up aid | First detector | No initial-state caps | As built |
|---|---|---|---|---|
| startup settle_ns, tt | 1110.2 ns | 6912.9 ns | 1110.9 ns | 247.0 ns |
| startup settle_ns, fast | 1453.3 ns | | | 379.7 ns |
| startup vref_v, tt | 0.3502 V | 0.5716 V | 0.3502 V | 0.3502 V |
| comparator idd_ua, tt | no figure | 58.30 uA | no figure | 29.54 uA |

Commands: `signoff sim signoff/juris.toml startup --corner tt --schematic` (and `--corner fast`), and `signoff sim signoff/juris.toml comparator --corner tt --schematic`, whose tdec measures found nothing in the two columns without a figure. The limit of bias_startup is 1000 ns.

## Cause

As the supply rises, xcbias holds pbias at VDD, so the tails and xb3 are off. Only xb2 pulls pbias down, and xrb limits its current to about the reference current, which needs more than a microsecond to discharge the 1.3 pF or so on pbias.

## Attempts

The first detector compared a 0.15/0.5 um copy of the tail current (xsense) with a 0.15/20 um NMOS sink whose gate was at VDD. The sink, near 1 uA, balanced the copy only with xkick partly on, so the bias settled in that state with vref at 0.57 V and 28.8 uA more supply current in the comparator bench.

The sink was then gated by startkick itself and xsense widened to 0.6 um, so that the sink lets go once the copy wins and draws nothing afterwards. On the 10 ns ramp, however, biasok rose with the supply through the capacitance of xsense, the inverter never switched, and the start was as slow as with no aid.

## Fix

A 4 x 4 um cap_cmim from biasok to VSS and a 3 x 3 um one from startkick to VDD set the initial state, so startkick follows the supply up and xkick fires. It releases as pbias nears its level, and nothing flows in the aid after that. bias_startup reads 247.0, 180.5 and 379.7 ns at tt, slow and fast.

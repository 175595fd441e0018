# Whole converter: no operating point at reltol 1e-4

## Symptom

With method=gear and reltol=1e-4, the decks that hold both whole arrays and the comparator (convert, sample and overlap) stopped before time zero. Gmin stepping, source stepping and the transient operating point all failed, and the log showed nan on the bootstrap low plate and on the comparator's bias loop. The same decks found their operating point at the default reltol, and so did the reduced-array trim steps and the comparator alone at 1e-4.

## Cause

In hold both top plates float, tied to the rest of the circuit only by the off top switches and the gates of the comparator's input pair. The operating point of these nodes rests on leakage, and with the comparator's high-gain bias loop on the same matrix Newton does not converge at the tighter tolerance. Node sets on the top plates and on the SR latch did not help.

## Fix

These decks power up from zero (`uic`): the supply, the references and the inputs ramp up in 10 ns, and nothing is judged before the comparator bias has started. convert holds reset until 200 ns, and sample takes its first sample at 203 ns. The power-up is what the macro does on silicon, so no state is assumed. The trim steps on the reduced array still start from an operating point.

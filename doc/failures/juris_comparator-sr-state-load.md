# juris_comparator: the SR latch state steered the StrongARM

## Symptom

With the NAND SR latch driven straight from the StrongARM outputs, the trim step at tt and 27 C ranged from 0.6 mV to 12 mV per code as the latch and gate sizes changed. The preamplifier alone, measured with the latch tail disabled, balanced at 2.6 mV per code in every case. In one run at code 16 and +3 mV input the preamplifier outputs favoured OUTP by 5 to 8 mV and the comparator still decided OUTN.

## Cause

Each NAND input sees a different Miller load depending on the state that the SR latch holds. Before a decision the two StrongARM outputs therefore carried unequal and state-dependent capacitance, and the latch resolved on that imbalance whenever the input was within a few millivolts. In operation this is hysteresis, because the held state is the previous decision.

## Fix

Each StrongARM output drives a minimum inverter and a second inverter, and only those drive the SR latch, the ready gate and the tail enable. After the change the decision offset followed the preamplifier balance within the bisection resolution.

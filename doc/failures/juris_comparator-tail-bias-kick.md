# juris_comparator: the tail drains kick the tail bias

## Symptom

With the first split tails (240 µm by 0.5 µm each), the tail current during integration at tt and -40 C was 121, 154 and 189 µA at 1.08, 1.2 and 1.32 V, while the same mirror at DC gives 69 µA. The trim step followed it (2.06, 2.44 and 2.88 mV), and the slow corner, at 1.08 V, sat at 0.81 of tt.

## Cause

The tails sit in weak to moderate inversion so that they still saturate with the 0.14 V left at 1.08 V. Between decisions their drains rest at VDD in triode. When the switches close, the drains fall to the sources of the pair, and the change of the tails' gate charge pulls the shared bias node down by 40 mV. The bias recovers only in tens of nanoseconds, so the whole integration runs at a higher current, and the drain swing, and with it the kick, grows with VDD.

## Fix

Partial. The tails were narrowed to 120 µm so that less gate charge moves, and a 6 µm long PMOS from VDD into the reference resistor (xsupply) takes a share of the reference current that grows with VDD. In the final design the bias still dips by 40, 46 and 52 mV and the tail current at the integrators' 0.3 V crossing is 94, 109 and 121 µA at the three supplies (tt, -40 C), so the spread with VDD fell from about ±22% to ±13%. The trim bench now gives mean steps of 2.21 mV at slow, 2.62 mV at tt and 2.49 mV at fast. The kick itself remains, and the tail current is not set by the mirror ratio alone.

The kick is the same in every cycle, because the bias recovers while the tails are stopped after each decision, so it does not make the decisions depend on their history.

# juris_frontend: bootstrap low plate floats at the kick

## Symptom

In the first bootstrap circuit the low plate of the bootstrap capacitor was grounded by an NMOS on PSB, the kick NMOS on PS pulled the kick node to the low plate, and a PMOS gated by the boosted node tied the kick node to the high plate in hold. The frontend bench at tt gave vox_max_v = 1.68 V. In the first 100 ps of every track the low plate and the kick node fell to -0.45 V, so the kick NMOS saw PS at 1.2 V against a source at -0.45 V.

## Cause

PSB switches the ground device off one inverter delay before PS starts the kick. The boosted gate is then charged from the high plate while the low plate has nothing but a few fF of junction to ground. The capacitor moves down as one body until the input NMOS, whose gate is the boosted node itself, starts to conduct and pulls the low plate back to the input. The same happened in reverse at the end of track, where the gate pull-down drained the high plate through the boost PMOS faster than the weak ground device could hold the low plate.

## Fix

- A 4 µm NMOS holds the low plate at ground until PSBLATE falls. PSBLATE is PS inverted by a 0.15/1 µm NMOS, so it falls about 0.6 ns after PS rises (tt and fast), when the gate is already charged.
- The boost PMOS is 0.6 µm, which limits the charging current that this device must sink.
- The boosted gate floats between PSB falling and PS rising and was coupled 15 to 30 mV below ground. An NMOS gated by the kick node now ties it to the low plate until the kick.

With these changes the low plate stays within 52 mV of ground at every edge (fast) and the kick node is reset by a PMOS instead of the ratioed path, see juris_frontend-kick-contention. The residual excursions are in juris_frontend-oxide-excursion.

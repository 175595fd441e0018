# juris_phase: per-device guard rings fail DRC on the small inverters

## Symptom

The first layout drew every transistor with the generator's own guard ring (guard 1), a gate contact only on the side that faces the other row, and the generator's via1 on source, drain and gate. The Magic DRC count that the layout script writes to build/gds/juris_phase.log was 28, in four groups:

- nFET and pFET spacing to tap (pSD.i, pSD.j) at the gate end without a contact, on all eight devices
- Via1 and Metal2 spacing (V1.b, M2.b) between the gate via and the drain via of the narrow PTB and PT devices
- Metal2 minimum area (M2.d) of the small via pads
- Metal1 spacing (M1.b) around the same pads

There was also no room between the gate contact and the ring to land a via for a metal2 strap across the ring.

## Cause

The generator spaces its ring for a device with both gate contacts. With one contact left out, the bare poly end comes within 0.3 um of the tap. At widths of 0.3 and 0.5 um the gate via and the drain vias sit closer than the 0.21 um via1 spacing.

## Fix

The devices are now drawn without rings and with vias on the drains only. A p-tap row under the NMOS row and an n-tap row in one shared n-well above the PMOS row carry VSS and VDD, and every source runs to its rail on metal1. Each inverter's gates are joined by a metal1 strap through the gap between the rows, so no wire crosses a tap. The drain pads are lengthened away from the gate to meet the metal1 minimum area. Magic's DRC count is now 0, and `signoff run signoff/juris_phase.toml` reports no violation from the kit's KLayout deck.

# juris_frontend: generated devices fail the kit's DRC

## Symptom

The first GDS of juris_frontend, with every device taken from Magic's generator at its default rules, gave 183 errors in the KLayout deck of `signoff run signoff/juris_frontend.toml --only drc`:

- Metal1, Metal2 and Via1 spacing (M1.b, M2.b, V1.b) between the gate contact and the diffusion contacts of every device narrower than 0.5 µm, and between neighbouring gate contacts of the two multi-finger devices (the MSB switch and the top switches)
- Metal1 area (M1.d) of the diffusion contacts of the same narrow devices
- pSD enclosure of the PFET gate (pSD.i) at the gate end without a contact, on the six PMOS that have a guard ring and one gate contact
- Metal2 and Metal4 area (M2.d, M4.d) of lone via pads in the routing, and one metal3 gap (M3.b) between two pads of the boost PMOS

The drain stub of the late PMOS, which has gate contacts at both ends, also ran 0.055 µm from its own gate pad.

## Cause

The generator places the gate contact 0.22 µm from the diffusion whatever the width, and with a 0.15 µm dogbone or a 0.3 µm diffusion the contacts and vias of gate and diffusion end up closer than the spacing rules. It spaces the guard ring for a device with contacts at both gate ends, so with one left out the ring's n+ tap comes within 0.3 µm of the bare gate end. The routing errors were our own.

## Fix

- Devices under 0.5 µm take gate_to_polycont 0.45 and a 0.3 x 0.32 µm metal1 pad over each diffusion contact.
- The multi-finger devices take conn_gates 1.
- The PMOS with one gate contact take set_y_to_guard 0.4.
- Lone via pads get a metal patch of minimum area, and the pads of the boost PMOS were reshaped.
- The late PMOS drain joins the NMOS drain in metal3, and VDD reaches that PMOS through its ring.

The deck now reports no violation.

# juris_comparator: long narrow gates break M1.b

## Symptom

The start-up trickle (xstart, 0.15/10 um) and the supply compensation device (xsupply, 0.15/6 um) failed M1.b in the KLayout deck, at four places next to their source and drain contacts.

## Cause

For a 0.15 um wide device, Magic's generator draws wide source and drain contact heads and centres the gate contact 0.03 um lower than for a short gate. Its gate contact strip runs the whole gate length and ends 0.12 um from the contact heads, under the 0.18 um Metal1 space.

## Fix

After the device is generated, the layout script cuts the gate contact of any gate of 1 um or longer back to 0.6 um in the middle, fills the rest with poly and takes the gate from that contact.

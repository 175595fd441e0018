# juris_frontend: first substrate tap shorts KICK to VSS

## Symptom

After the DRC fixes the first LVS run of `signoff run signoff/juris_frontend.toml --only drc,lvs` failed. The layout had 6 PMOS against 7 in the schematic, KICKP and KICKN were unmatched, and VSS carried the gates and drains that belong to them.

## Cause

The script paints each net's metal3 level once, from its leftmost via to its rightmost. The first substrate tap of each half was taken up to the same level as KICK, left of every KICK via, so the VSS segment on that level ran over the whole KICK segment.

## Fix

The first tap of each half now goes to the level below, which no other net uses there, and joins the low-plate hold device's source. LVS then matched 50 devices and 33 ports.

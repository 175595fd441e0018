# juris_comparator: trim unit under the MIM area rule

## Symptom

With the trim units drawn at 1.14 um, the kit's KLayout PCell minimum, the DRC deck flagged all 64 of them under MIM.f (minimum MIM area per device 1.30 um²).

## Cause

A 1.14 um square is 1.2996 um². The PCell accepts the minimum side, but the area rule does not.

## Fix

The units are 1.145 um (1.311 um²) in the layout and in ip/juris_comparator.spice. Each unit grows by 0.9 %, which the recentred trim step absorbs.

The unit was later raised to 1.34 um to recentre the step on the drawn cell, well clear of this rule.

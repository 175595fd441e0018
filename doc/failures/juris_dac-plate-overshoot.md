# juris_dac: plates overshoot VDD on carry steps

## Symptom

With the PMOS switches at six times the NMOS width (24 µm and 4 µm on the MSB), the carry steps of dac_settle at slow lifted bottom plates to 1.17 V (bit 9) and 1.14 V (bit 8), above VDD of 1.08 V. The floating top plate moved by 0.36 V during the step, although the code change is one LSB.

## Cause

On a carry step one group of plates is pulled up by PMOS switches while the other group is pulled down by NMOS switches, and both groups are coupled through the floating top plate. At slow the saturation currents at 0.9 V across are 243 µA/µm for the NMOS (Vgs = 1.08 V) and 60 µA/µm for the PMOS (Vsg = 0.9 V), a ratio of 4. With a width ratio of 6 the PMOS group won, the top plate followed it, and the plates held by NMOS switches were pushed above VREFP.

## Fix

The NMOS is now a quarter of the PMOS in every bit (6 µm on the MSB). At slow the highest plate of either side is 1.008 V, and the N-side top plate stays between 0.21 and 0.58 V over the whole test. The remaining dips below VREFN are in juris_dac-oxide-excursion.

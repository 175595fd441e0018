# juris_dac: mid-width NMOS switches settle last

## Symptom

With an 18 µm MSB PMOS, dac_settle at slow gave 0.14 LSB. Bit 6 alone was 127 µV from its rail, while every other plate was within 55 µV. The slow plate was the one falling to VREFN.

## Cause

The NMOS switches of bits 5 to 7 had been scaled from the MSB by weight, down to 0.38 µm for bit 6. The on-resistance per width of sg13_lv_nmos is not constant. At ss, 1.08 V and -40 C (Vgs = 1.08 V, 10 mV across) we measured:

| W | R x W |
|---|---|
| 0.15 µm | 543 Ω·µm |
| 0.4 µm | 955 Ω·µm |
| 1 µm | 863 Ω·µm |
| 3 µm | 761 Ω·µm |

A switch near 0.4 µm is therefore 25% weaker than its share of the MSB switch. The minimum-width switches of the low bits are relatively strong and oversized anyway.

## Fix

We widened the NMOS of bits 7, 6 and 5 by 8 to 25% over their weight (1.6, 0.85 and 0.45 µm), so that their time constants match the MSB again. Bit 6 then settles with the others.

# juris_dac: MSB plate slews at the slow corner

## Symptom

The first cut sized the MSB switches inside the linear budget of about 430 Ω for the whole path, with a 12 µm PMOS (about 310 Ω at slow) and a 3 µm NMOS (about 250 Ω). In dac_settle at slow the worst plate was still 0.29 LSB (N side) and 0.28 LSB (P side) from its rail 7.8 ns after the D edge, against a limit of 0.25 LSB.

## Cause

The budget assumes an exponential settle over the whole half period. On the MSB and carry steps the PMOS starts in saturation with only VREFP (0.9 V) of gate drive, and at ss, 1.08 V and -40 C it carries about 60 µA/µm there. The MSB plate ramped at about 0.3 V/ns for the first 3 ns, which left too few time constants for the tail.

## Fix

We doubled the PMOS and kept the bit scaling. Results at slow:

| MSB PMOS / NMOS | settle_err_lsb |
|---|---|
| 12 µm / 3 µm | 0.29 |
| 18 µm / 3 µm | 0.14 |
| 24 µm / 4 µm | 0.0027 |
| 24 µm / 6 µm (current) | 0.0001 |

The 18 µm trial was limited by the bit 6 NMOS (see juris_dac-narrow-nmos). The current MSB switches are about 155 Ω (PMOS) and 125 Ω (NMOS) at slow in the linear region, well under the 430 Ω budget, because that budget assumes an exponential settle and leaves out the slew.

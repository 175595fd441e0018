# Model's comparator block run read the SR latch as RDY rose

## Symptom

In `.ci/run` on a clean clone of commit 7aa9426, convert and spectrum at tt stopped with "1 decisions ended between the rails" from the model's comparator block run, so convert_typical, dc_codes at tt, sndr at tt, model_agreement and supply_current had no value. The decision was a 40.5 mV input at a trim code next to 16, read with OUTP only 50 mV over OUTN. At fast the same block run found every decision clean but searched offsets of +10.16 mV at code 16, -33.69 mV at code 0 and +56.41 mV at code 31, so the model's codes lay 6 LSB from the transistors' and model_agreement failed there, hidden in the report behind the error at tt.

## Cause

Each step of the block run starts from the operating point, where the SR latch sits at mid-rail, and stopped as soon as RDY passed 0.9 VDD. The second comparator's ready gate is twice as wide as the first's, so RDY can rise before OUTP and OUTN have parted from mid-rail. In a conversion the SR latch always holds the last decision and this does not arise.

## Fix

The block run reads OUTP and OUTN 0.5 ns after RDY passes 0.9 VDD. The same deck at tt, rerun by hand from the CI run's folder, then gave 18 clean decisions out of 18 in 33.5 CPU s against 31.5 s before. At fast it gave +0.47, -36.88 and +34.72 mV at codes 16, 0 and 31, in line with comparator_trim. `signoff sim signoff/juris.toml spectrum --corner tt` then gave `signoff sim signoff/juris.toml spectrum --corner tt` gave an SNDR of 60.98 dB (45.8 CPU s).

# juris_comparator: the trim search was limited by the integration error

## Symptom

At the fast corner the 31 trim steps scattered between 2.43 and 2.85 mV with no pattern, while tt and slow were smooth to the 0.05 mV resolution of the search.

## Cause

With reltol=1e-4 the step-size control allows about 0.1 mV of error on a 1.3 V node. The decisions near the threshold depend on sub-millivolt differences, so each bisection picked up a different truncation error, most at fast where the edges are sharpest.

## Fix

comparator_trim runs with reltol=3e-5. The fast steps became 2.58 to 2.75 mV in the same design, and the CPU time of the bench rose from 164 s to 205 s.

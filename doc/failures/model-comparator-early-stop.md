# spectrum: every comparator decision read high when a run stopped on an output

## Symptom

With each search run stopped once OUTP or OUTN passed 0.8 of the supply, all four searched codes came out on the low edge of their windows (code 16 at -39.8 mV against -8.6 mV) and the decision-time run never saw RDY rise.

## Cause

The SR latch starts from its operating point with both outputs at 0.56 V, and it settles to one side at the start of every run, before the clock fires. The stop on OUTP fired on that settling.

## Fix

Each run stops once RDY passes 0.9 of the supply. At that instant a low decision shows OUTN only 0.32 to 0.49 V above OUTP, so a decision is taken as clean at a fifth of the supply, and a run that never decides goes on to 8 ns and counts as undecided, which fails the bench. The decision time is read from the clock to RDY, as in comparator_decide.sp.

# signoff: out_of_reach takes three files, one an attempt

## Symptom

In `signoff run signoff/juris.toml` of 2026-12-21, the row oxide_time_comparator came out as an error rather than an unmet row: "there is no file doc/failures/juris_comparator-integrator-oxide.md, attempt 1: ...". Its out_of_reach list named one note three times, with a description after each name. With the bare file name three times, `signoff run signoff/juris_comparator.toml --only spec` gave "out_of_reach names the records of three different attempts" for decision_time.

## Cause

Each entry of out_of_reach is read as a path, and the three must be different files.

## Fix

The second and third attempts of both rows moved into notes of their own: juris_comparator-decision-time-compact-block.md and juris_comparator-decision-time-tail-current.md for decision_time, and juris_comparator-integrator-oxide-bleed.md and juris_comparator-integrator-oxide-wide-bleed.md for oxide_time_comparator. The same run of juris_comparator.toml then reported decision_time as unmet and out of reach, and the CI run of commit 8d2a06d printed both rows as failed items on the pending list.

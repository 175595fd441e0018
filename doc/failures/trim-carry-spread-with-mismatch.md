# trim: the carry step spreads with mismatch on the extracted core

## Symptom

The trim bench measures the step from code 15 to code 16 in each mismatch sample, referred to the converter's input. `signoff run signoff/juris.toml` on 2026-12-21, with the compact latch block, gave these carry steps, with every mean step between 2.34 and 2.81 mV.

| Corner | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Sample 5 |
|---|---|---|---|---|---|
| tt | 2.69 mV | 2.56 mV | 3.06 mV | 3.19 mV | 2.69 mV |
| slow | 1.81 mV | 2.81 mV | 1.94 mV | 2.56 mV | 1.81 mV |
| fast | 1.94 mV | 2.56 mV | 2.56 mV | 2.69 mV | 2.81 mV |

Six of the fifteen are outside 2.0 to 3.0 mV. Each offset is found to 0.125 mV, so a step carries up to 0.25 mV of search error.

## Cause

Not found. The spread, 1.81 to 3.19 mV, is wider than the window, so recentring the step cannot meet the row. Two causes were ruled out:

- Memory between steps. In one transient at tt with no mismatch, offset searches at codes 16, 15, 16 and 15 in turn gave 5.016, 7.516, 5.016 and 7.516 mV, the same to the search's resolution.
- A late read of the latch. The trim bench reads the decision 10 ns after the clock and fails a step whose RDY never rose, unlike comparator_trim before its read moved (comparator-trim-bench-read-window.md).

Without mismatch, comparator_trim gives carry steps at the comparator input of 2.3 to 2.85 mV at slow over -40 to 85 C. The spread therefore comes with the mismatch samples. Whether it lies in the comparator or elsewhere in the converter has not been tested. The next run is comparator_trim under the trim bench's mismatch samples.

## Fix

None yet. The row trim_step is listed in signoff/pending.

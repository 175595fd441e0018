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

Without mismatch, comparator_trim gives carry steps at the comparator input of 2.3 to 2.85 mV at slow over -40 to 85 C. The spread therefore comes with the mismatch samples.

## The comparator alone under mismatch

`signoff sim signoff/juris.toml comparator_trim --corner tt --samples 5 --at temp=27` gave carry steps of 2.65, 2.45, 2.65, 2.7 and 2.8 mV at the comparator input, with mean steps of 2.74 to 2.80 mV. comparator_trim starts every decision from the operating point, so it has no history. The comparator's own carry does not spread as the trim bench's does.

## Decision history in the trim bench

A copy of the trim bench, run at tt on its five mismatch samples through a scratch configuration with the same cells, searched code 16 as the trim bench does (±32 mV about zero), and then codes 15, 16 and 17 twice in turn, each within ±2 mV of its expected offset. Offsets are at the converter's input.

| Sample | Code 16, first search | Code 15 | Code 16, again | Code 17 | Carry, first search | Carry, again |
|---|---|---|---|---|---|---|
| 1 | 7.312 mV | 10.000 mV | 7.625 mV | 4.500 mV | 2.69 mV | 2.38 mV |
| 2 | 10.688 mV | 13.250 mV | 10.750 mV | 7.500 mV | 2.56 mV | 2.50 mV |
| 3 | 5.688 mV | 8.750 mV | 6.000 mV | 2.625 mV | 3.06 mV | 2.75 mV |
| 4 | 6.812 mV | 10.000 mV | 7.375 mV | 4.375 mV | 3.19 mV | 2.63 mV |
| 5 | 13.312 mV | 16.000 mV | 12.750 mV | 10.125 mV | 2.69 mV | 3.25 mV |

The second round repeated the first to the last digit, so the transient is repeatable. The wide first search and the narrow search of the same code differ by -0.56 to +0.56 mV, however, and the single steps 16 to 17 read 2.6 to 3.4 mV, where the mean steps are 2.34 to 2.81 mV. A search's result therefore depends on the decisions that came before its own, by up to about half a millivolt. The first-search carries reproduce those of the sign-off run exactly (3.06 and 3.19 mV in samples 3 and 4), and with the narrow searches four of five come inside the window, but sample 5 goes out to 3.25 mV.

The likely mechanism is charge left on the preamplifier's sources and integrators by the previous decision, which the integrator reset does not clear (see juris_comparator-integrator-oxide.md, where the sources sit 29 mV over the supply after a late decision). This was not probed. A run at slow with 32 settling steps before the first search was started to separate bias settling from history, and stopped unfinished to free the cores.

## Fix

None yet. Two ways remain, neither tried: a bench whose judged decisions all follow a decision of the same sign (twice the steps, about 12 to 22 CPU minutes a sample), or a comparator whose sources are reset with its integrators, which moves the decision time and the trim step and needs comparator_trim and the trim bench again. The row trim_step is listed in signoff/pending.

# comparator_trim: the latch was read before it had decided at slow

## Symptom

On the extracted comparator, CI's comparator_trim at slow gave an uneven trim step at 27 C, with a smallest step of 1.575 mV and a largest of 3.69 mV, and a largest step of 3.03 mV at 85 C. Every step at tt and fast, and every mean step, was in the 2.0 to 3.0 mV window.

## Cause

Each bisection step runs a 4 ns transient from the operating point and takes the sign of OUTP minus OUTN at its end. The clock rises at 0.35 ns, so the latch was read 3.65 ns after the clock. The drawn cell took 4.27 ns at slow to decide 0.88 mV, and longer for the fractions of a millivolt that the bisection ends on. Near each trip point the read therefore caught an undecided latch and counted it as a low decision, which moved every code's trip point by an amount that depended on how fast the latch regenerated at that code.

With the transient lengthened to 10 ns, and the cell as in that CI run apart from a wider xb2 (juris_comparator-bias-headroom-cold.md), `signoff sim` of the bench at slow gave steps within the window at all three temperatures. The 4 ns figures at 27 and 85 C are those of the CI run of commit a142f73, and those at -40 C come from the run in juris_comparator-drawn-trim-step.md.

| Temperature | Smallest, 4 ns read | Largest, 4 ns read | Smallest, 10 ns read | Largest, 10 ns read |
|---|---|---|---|---|
| -40 C | 2.05 mV | 2.43 mV | 2.10 mV | 2.425 mV |
| 27 C | 1.575 mV | 3.69 mV | 2.40 mV | 2.825 mV |
| 85 C | not recorded | 3.03 mV | 2.60 mV | 2.975 mV |

## Fix

The bench now reads the latch at 8 ns, 7.6 ns after the clock, and counts the reads whose outputs are less than half VDD apart, which it prints as "undecided reads". With the compact latch block of juris_comparator-drawn-decision-time.md, `signoff run signoff/juris.toml` on 2026-12-21 gave the following steps, with no undecided read, and every code was monotonic.

| Corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 2.45 to 2.825 mV | 2.55 to 2.975 mV | 2.60 to 3.025 mV |
| slow | 2.15 to 2.525 mV | 2.55 to 2.925 mV | 2.75 to 3.125 mV |
| fast | 2.30 to 2.725 mV | 2.35 to 2.775 mV | 2.35 to 2.775 mV |

The smallest steps now hold the 2.0 mV limit everywhere. The largest step is over 3.0 mV at 85 C at tt and slow. The step grows with temperature, and the compact block took 3.6 fF of wiring off intp.

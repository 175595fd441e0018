# juris_comparator: a trim line coupled into the bias reference

## Symptom

On the first redrawn cell, `signoff sim signoff/juris.toml comparator_trim --corner tt` gave steps from 1.0 mV to 2.525 mV at 27 C, every code still monotonic. The steps alternated. Setting bit 0 moved the offset by 1.275 mV at code 0 and by 2.525 mV at code 30, while the carries that clear it went the other way, from 2.3 mV to 1.0 mV, so that bit 1 stayed at about 3.55 mV everywhere. The error in bit 0 grew with the distance of the trip point from zero. The schematic with the same wiring lumped onto intp, intn, srcp, srcn and the latch nodes gave even steps.

## Cause

We reran six codes (0, 1, 2, 29, 30 and 31) on copies of the extracted netlist with groups of wiring capacitors removed. The steps became even only when the capacitors between the trim lines and the other nets went. Among these, the spine of trimb0 ran 0.6 um beside the spine of vref for about 45 um and coupled 4.5 fF into it. trimb0 swings the full supply whenever bit 0 changes, and vref hangs on the 700 um bias resistor, so the bias and the tail current stay shifted for many decisions afterwards. A change of tail current scales the offset that the trim holds, which is why the error grew with the trip point. The loop track in ch2 also lay next to trimb4.

## Fix

A VSS spine now stands between the trim spines and the bias spines, and the loop, vref and pbias tracks of ch2 moved above the clock tracks behind a VSS track. The trim lines keep under 1 fF to any bias net. The same bench then gave the following on the extracted cell.

| Temperature | offset_mv | step_min_mv | step_max_mv | step_mean_mv |
|---|---|---|---|---|
| -40 C | 0.37 | 1.70 | 1.975 | 1.835 |
| 27 C | 0.45 | 1.65 | 1.925 | 1.805 |

The steps are even again, but all of them sit under the 2.0 mV floor (see juris_comparator-redrawn-trim-step.md).

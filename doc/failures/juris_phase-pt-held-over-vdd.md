# juris_phase: PT held over VDD by the top switches at the start of tracking

## Symptom

The frontend bench missed oxide_time_frontend at slow. PT stayed more than 1 mV over VDD for 3.79 ns after the rising SAMPLE edge at 270 ns, with a peak of 17.7 mV, and oxide_PT.txt and oxide_PTB.txt gave the same span, since PTB rests at ground. The other gate records stayed within 1.25 ns, and tt and fast met the row.

| Corner | oxide_over_ns | Longest in | oxide_over_mv |
|---|---|---|---|
| tt | 1.036 | gate of the P sampling switches | 34.6 |
| slow | 3.788, missed | PT | 65.1 |
| fast | 1.040 | gate of the P sampling switches | 27.8 |

The figures come from `signoff sim signoff/juris.toml frontend --corner C` for each corner, on the extracted cells of commit d9e4765.

## Cause

When tracking starts, the bottom plates leave their references for the inputs, and the top plates are kicked away from VCM faster than the 24 µm top switches can hold them. At slow, in the first track of the bench, TOPP rose to 1.20 V and TOPN fell to 0.26 V. These waveforms were read from a copy of the bench's run deck for slow, cut to the first 30 ns and run by `ngspice -b`.

- While TOPP rose through the linear region of its switch, the channel charge coupled PT up to 18.6 mV over VDD.
- Once TOPP was well above VCM, its switch was in saturation, where the drain hardly couples to the gate, and it drained the plate at only about 40 mV/ns. TOPN rose back toward VCM at about 50 mV/ns through a switch still in its linear region, and its channel charge kept pushing current into PT for several nanoseconds.

PT is pulled up by a 1.2/0.3 µm PMOS, which at 1.08 V and -40 C has a high on-resistance. That current held PT 2.2 mV over VDD from 24 to 25 ns, and PT fell back within 1 mV only at 26 ns. The long channel was chosen to slow the PT fall (juris_phase-pt-edge). It did the same to the pull-up, where a slow edge does no good.

## Fix

The PT pull-up is now 2.4/0.13 µm. It puts the same gate area on PTB as the old device, and the 0.5/0.3 µm pull-down that sets the sampling edge is unchanged. In the layout script the device is sized by pmos_size ahead of the stage list, which the planted LVS fault patches by its text.

In the same 30 ns deck, with only the PT pull-up edited in the extracted juris_phase, the span over VDD after the first SAMPLE edge was as follows.

| PT pull-up | Span over VDD | Peak over VDD |
|---|---|---|
| 1.2/0.3 µm, old | 3.68 ns | 18.6 mV |
| 2.4/0.3 µm | 1.53 ns, and 0.97 ns after a short dip | 14.5 mV |
| 1.2/0.13 µm | 1.55 ns, and 1.08 ns after a short dip | 12.0 mV |
| 2.4/0.13 µm | 1.20 ns | 12.8 mV |
| 3.6/0.13 µm | 1.08 ns | 14.8 mV |

The peaks in this table include the undershoot of PT as PTB falls, which does not last. With 2.4/0.13 µm the plate kick lifts PT by at most 6.5 mV, and PT stays within 0.6 mV of VDD while TOPN recovers. A wider device buys little more, because the remaining span comes from the fast rise of TOPP.

| Row | Limit | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|---|
| oxide_time_frontend | at most 2 ns | 1.036 | 1.036 | 3.788 | 1.249 | 1.040 | 1.040 |
| oxide_peak_frontend | at most 100 mV | 34.6 | 39.4 | 65.1 | 63.8 | 27.8 | 35.0 |
| oxide_time_phase | at most 2 ns | 0.271 | 0.214 | 0.551 | 0.550 | 0.158 | 0.129 |
| oxide_peak_phase | at most 100 mV | 18.2 | 17.9 | 26.0 | 25.3 | 13.9 | 12.6 |
| pt_to_psb | at least 100 ps | 215 | 217 | 343 | 348 | 148 | 149 |
| track_error | at most 0.44 mV | 0.0135 | 0.0135 | 0.0024 | 0.0024 | 0.166 | 0.166 |
| sampled_error | at most 0.88 mV | 0.0972 | 0.0971 | 0.0300 | 0.0299 | 0.284 | 0.284 |
| float_margin | at least 30 ps | 275 | 279 | 52 | 48 | 211 | 213 |
| overlap_qv, reported | none | 41.53 fF | 41.83 fF | 25.98 fF | 25.61 fF | 60.11 fF | 60.63 fF |
| overlap_input_charge, reported | none | -18.69 fC | -18.83 fC | -11.69 fC | -11.53 fC | -27.05 fC | -27.28 fC |

The oxide rows of both blocks and the sample and overlap rows come from `signoff sim signoff/juris.toml BENCH --corner C`, pt_to_psb from `signoff run signoff/juris_phase.toml` and track_error from `signoff run signoff/juris_frontend.toml`. Both cells are clean in DRC and match in LVS, and the planted LVS fault of juris_phase is still caught. After the fix the longest span at slow, 1.249 ns, is on PS, which stayed over VDD as long before the fix, and PT follows at 1.248 ns. The peak at tt and fast is on PSBLATE, which now sees the PS edge a little earlier and sharper.

At the crossing of ss with bcs passives, 1.08 V and -40 C, where the crossing run of doc/crossings.md gave 3.42 ns, `signoff sim crossings/juris_crossings.toml frontend --corner ss_bcs_passives` now gives 1.327 ns, longest on PTB, with a peak of 65.6 mV. The other crossings were not run again.

The kick itself is not mended. TOPP still reaches 1.21 V at slow in the 30 ns deck, and it is the gate of the comparator's input PMOS, which no bench records with the front end attached.

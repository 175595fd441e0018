# juris_comparator: decision time with a larger tail current

This is the third attempt at the decision time of the drawn comparator, after the layout changes of juris_comparator-drawn-decision-time.md and juris_comparator-decision-time-compact-block.md.

## Change

The probes in juris_comparator-decision-time-compact-block.md show the integrators taking 1.77 ns at slow from the reset's release to the latch's start, which no layout change had moved. We tried mirroring the reference 17 times into the preamplifier tails instead of 12, with xb3 and xb4, the reference loop's PMOS pair, both 7 um instead of 10 um, so that the loop's own current stayed the same. xb2 had been widened just before to 8/0.5 um for the bias headroom at cold (juris_comparator-bias-headroom-cold.md). Sizing xb3 alone at 7 um lifted V(vref) by 6% and brought that headroom problem back.

`signoff run signoff/juris_comparator.toml -j 3` then met the row at every corner.

| Corner | Block, as above | Block with xb2 8/0.5 um | Block with tails 17 times |
|---|---|---|---|
| tt | 1.94 ns | 1.93 ns | 1.67 ns |
| slow | 3.22 ns | 3.21 ns | 2.86 ns |
| fast | 1.38 ns | 1.37 ns | 1.19 ns |

The larger current also raised the trim step, because the input pair works in moderate inversion, where the offset that a trim unit makes grows with I/gm. A run of `signoff run signoff/juris.toml` with the 17-times tails was stopped once its trim samples had shown this. The mean step referred to the converter's input was 3.18 to 3.33 mV in the five samples at tt, against 3.0 mV, and 2.63 to 2.69 mV in the four samples that finished at slow. The trim step is a row of the specification and the decision time is not, so the tails are back at 12 times. Recentring the step with larger fixed capacitors on intp and intn would slow the integrators by most of what the current gained.

The row therefore stays unmet at slow, at 3.21 ns with the compact block and the wider xb2 (1.93 ns at tt and 1.37 ns at fast, `signoff run signoff/juris_comparator.toml -j 2`), after three attempts on the layout (the spacing of the spines and the static tracks, the doubled drivers, the compact block) and one on the tail current.

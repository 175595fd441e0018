# juris_comparator: vref under the start-up bench's threshold at fast

## Symptom

A 1/1 um xb1, in weaker inversion than the 0.3/2 um device, was tried so that the bias current would fall faster with temperature and flatten the trim step over temperature. At fast the reference level fell to 0.150 V, and the startup bench, which takes a level under 0.2 V as a loop that does not conduct, printed no settle_ns, so bias_startup fails there.

| Figure | xb1 1/1 um | xb1 0.3/2 um (as built) |
|---|---|---|
| startup vref_v, fast | 0.1504 V | 0.2651 V |
| startup settle_ns, fast | not printed | 379.7 ns |
| startup vref_v, tt | 0.2506 V | 0.3502 V |

Commands: `signoff sim signoff/juris.toml startup --corner fast --schematic` and `--corner tt`, with xb1 edited to 1/1 um in the first column.

## Cause

In weak inversion Vgs falls quickly with temperature and with the fast process, and vref is that Vgs.

## Fix

xb1 stays at 0.3/2 um, with vref 0.265 V at fast. The temperature flattening comes instead from Rdeg, which is now rhigh: the degeneration term I x Rdeg scales with Rdeg over the rppd xrb, which falls with temperature and rises at the wcs corner, where the step is otherwise smallest.

# juris_comparator: joined trim plates break the binary weights

## Symptom

On the extracted cell at slow and -40 C, the trim step fell to a mean of 0.99 mV (2.18 mV smallest on the schematic), and the offset moved back by 1.8 mV at the bit-3 carries (codes 7 to 8 and 23 to 24), so the trim was not monotonic.

## Cause

The bit-2 to bit-4 columns were joined by six Metal4 tracks running the width of the array under the intn bus. Each joined plate then carried 10 to 52 fF of wiring, much of it to the other plates. An open switch leaves its units in series with that wiring rather than floating, so a bit keeps part of its capacitance when it is cleared. The share kept grew with the plate wiring, which did not scale with the bit, so bit 3 came out lighter than bits 0 to 2 together.

## Fix

Bits 2 to 4 are split into columns of two units, each with its own 0.6 um switch and its own plate, in the schematic and in the layout. The plate tracks are gone, and a plate carries only its column's own Metal5 strap.

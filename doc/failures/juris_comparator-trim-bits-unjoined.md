# juris_comparator: trim columns of one bit left apart

## Symptom

The first complete layout failed LVS with 22 more nets, 22 more trim switches and 22 more capacitor groups than the schematic.

## Cause

Each trim column has its own switch and its own bottom-plate strap, and columns of the same bit sit apart in the interleaved array. Nothing joined them, so every column was a net of its own.

## Fix

Six Metal4 tracks under the intn bus first joined the columns of bits 2 to 4, which made LVS pass. They spoiled the trim weights (juris_comparator-plate-wiring.md), so the schematic now has one switch and one plate per column instead, and nothing needs joining.

A second LVS failure on the same cell shorted OUTN to RDY. Two spines of the logic channel were placed at the same x, because the script compared their positions as unrounded floating-point numbers. Positions are now rounded before the comparison, and the script reports any two Metal5 spines or Metal3 straps of different nets closer than their spacing.

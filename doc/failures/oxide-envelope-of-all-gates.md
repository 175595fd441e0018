# oxide rows: one envelope over every gate read as one long excursion

## Symptom

The first oxide rows on the whole front end gave 42 ns over VDD at tt, while no single gate stayed over VDD for more than 1.2 ns.

## Cause

The bench folded every gate's oxide voltage into one running maximum before the post script looked at it. Excursions of different gates that followed each other, and quiet levels a few microvolts over VDD from leakage, joined into one span.

## Fix

Each bench writes one record a gate net (oxide_NET.txt), and juris/oxide.py takes the longest span of each record and the worst over all of them. A level counts as over VDD only beyond a 1 mV margin, so microvolts of leakage on a quiet node no longer open a span. The same front end then gives 1.04 ns at tt.

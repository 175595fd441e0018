# CI over its CPU budget on the redrawn comparator

## Symptom

`.ci/run` on a clean clone of commit 48a68f2 with an empty HOME took 251 CPU minutes (user plus system from `/usr/bin/time -v`) and 36 minutes on 8 cores, against a budget of 200 CPU minutes and an aim of 30 minutes. An earlier run on commit 7aa9426, with `make crossings` beside it on the same machine, took 292 CPU minutes and 52 minutes. The CPU of each bench below was read from /proc every second for every process of the run on 48a68f2, as the user plus system time of the bench's own processes.

| Bench | Runs | CPU minutes |
|---|---|---|
| comparator_trim | 9 (three temperatures at each corner) | 93.9 |
| trim | 15 (five mismatch samples at each corner) | 64.1 |
| convert | 3 | 34.5 |
| memory | 3 | 19.6 |
| comparator | 3 | 8.0 |
| frontend | 3 | 7.8 |
| overlap | 3 | 4.2 |
| all other benches, faults and checks | | about 19 |

## Cause

Every bench that holds the comparator simulates its extracted netlist, which has 289 transistors against the schematic's 116. Magic writes each finger of a wide device, and each trim switch finger, as a device of its own, and keeps 10 shorted dummies. comparator_trim took 10.5 to 10.7 CPU minutes a corner on the schematic and 31 to 34 on the extracted cell in single runs while working, and 30 to 33 in the CI run.

## Fix

Not made yet. A copy of the extracted netlist with the parallel fingers of each device merged into one device (116 in all) ran the comparator bench at slow in 500 CPU s against 846 s for the extracted netlist, both under the same load, but its decision time and supply current differed by 5 to 7% because the copy averaged each device's drain and source areas. A merge that keeps each terminal's own area, handed to signoff as the cell's own extracted netlist, is the next step.

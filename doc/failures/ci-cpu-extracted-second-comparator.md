# CI over its CPU budget on the redrawn comparator

## Symptom

`.ci/run` on a clean clone of commit 7aa9426 with an empty HOME took 292 CPU minutes (user plus system from `/usr/bin/time -v`) and 52 minutes on 8 cores, against a budget of 200 CPU minutes. `make crossings` ran beside it on the same machine for most of that time, so the figures may be somewhat high. The CPU of each bench below was read from /proc every second for every process of the run, as the user plus system time of the bench's own processes.

| Bench | Runs | CPU minutes |
|---|---|---|
| comparator_trim | 9 (three temperatures at each corner) | 113.2 |
| trim | 15 (five mismatch samples at each corner) | 71.7 |
| convert | 3 | 37.2 |
| memory | 3 | 24.7 |
| comparator | 3 | 9.7 |
| frontend | 3 | 9.5 |
| overlap | 3 | 5.1 |
| all other benches, faults and checks | | about 20 |

## Cause

Every bench that holds the comparator simulates its extracted netlist, which has 289 transistors against the schematic's 116. Magic writes each finger of a wide device, and each trim switch finger, as a device of its own, and keeps 10 shorted dummies. comparator_trim took 10.5 to 10.7 CPU minutes a corner on the schematic and 31 to 34 on the extracted cell in single runs while working, and 35 to 40 in the CI run.

## Fix

Not made yet. A copy of the extracted netlist with the parallel fingers of each device merged into one device (116 in all) ran the comparator bench at slow in 500 CPU s against 846 s for the extracted netlist, both under the same load, but its decision time and supply current differed by 5 to 7% because the copy averaged each device's drain and source areas. A merge that keeps each terminal's own area, handed to signoff as the cell's own extracted netlist, is the next step.

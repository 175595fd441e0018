# juris_frontend: PS edge couples into PSBLATE in the layout

## Symptom

In the first layout the low-plate hold devices sat at the far end of each bootstrap row, so PSBLATE ran about 25 µm on its own metal3 level next to the PS level in each half. On the extracted netlist the frontend_track deck of `signoff run signoff/juris_frontend.toml` showed PSBLATE rising above VDD at every rising PS edge, and the hold devices saw that between gate and source. The schematic peak is 24 to 26 mV at the same edges.

| Corner | Schematic | First layout | Hold device moved beside the inverter | Hold device above the inverter drain |
|---|---|---|---|---|
| tt | 24.5 mV | 125 mV | 119 mV | 65 mV |
| slow | 25.8 mV | 116 mV | 120 mV | 69 mV |
| fast | 23.6 mV | 132 mV | 113 mV | 60 mV |

Each excursion lasted at most 0.27 ns. The figures are the peak of gate to source voltage over VDD of the hold devices, read pair by pair from the waveforms of that deck.

## Cause

PSBLATE is weak on purpose. Its NMOS is 0.15/1 µm so that it falls slowly, and its PMOS turns off as PS rises, so for a few hundred picoseconds only that slow NMOS holds the node. The extraction gave 3.5 fF from PS to PSBLATE, a large share of a node that otherwise carries little more than the gates of the two 4 µm hold devices, and the PS edge lifted it before the NMOS could pull it down.

## Fix

Moving the hold devices next to the inverter only halved the coupling to 1.6 fF, because the PS gate stubs of the inverter and the remaining parallel run were still there. Each hold device now stands directly above the inverter drain, and PSBLATE is one vertical metal2 line from the drain to both hold gates that crosses PS once. The coupling is 0.7 fF. The remaining peak of 60 to 69 mV is at most 0.17 ns long and below the project's bound of 100 mV.

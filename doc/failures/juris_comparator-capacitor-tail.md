# juris_comparator: a capacitor tail runs out of headroom at slow

## Design

The second comparator was to reset every internal node of its preamplifier before each integration. One way is a dynamic-bias preamplifier, whose tail is a capacitor charged in reset and whose pair draws its charge from that capacitor alone, so that the integration ends at a fixed charge and no static current flows. We screened that way on the schematic before choosing.

The screen kept the first comparator's integrators, trim, latch, SR latch and ready gate, with wire loads of 40 fF on intp and intn and 20 fF on the sources. The bias loop, the split tails and the degeneration resistor were replaced by one source node for both input devices and their wells, a tail switch (30/0.13 um) from that node to a cap_cmim tail capacitor, and a charge switch (10/0.13 um) that connects the capacitor to a level in reset. The level was an ideal source in the screen, to find what level any generator would have to give.

## What was run

A deck on the topology of comparator_trim.sp, with every decision started from the operating point, searched trim codes 0, 16 and 31 (10 halvings over ±60 mV, reltol 3e-5) and gave the mean step from code 0 to code 31, referred to the comparator input. The screen was kept outside the project.

| Corner, temperature | Tail | Level | Mean step |
|---|---|---|---|
| slow, -40 C | 2.4 pF | 1.05 V | 1.18 mV |
| slow, -40 C | 2.4 pF | 1.08 V (VDD) | 1.33 mV |
| slow, -40 C | 5.4 pF | 1.08 V (VDD) | 1.64 mV |
| slow, -40 C | VDD itself | | 1.92 mV |
| slow, 85 C | 2.4 pF | 1.08 V (VDD) | 2.33 mV |
| tt, -40, 27, 85 C | 2.4 pF | 1.2 V (VDD) | 2.27, 2.68, 3.03 mV |
| tt, -40, 27, 85 C | 2.4 pF | 1.0 V | 1.21, 1.71, 2.21 mV |
| fast, -40, 27, 85 C | 2.4 pF | 1.32 V (VDD) | 2.87, 3.16, 3.39 mV |
| fast, -40, 27, 85 C | 2.4 pF | 1.0 V | 1.40, 1.87, 2.34 mV |
| tt, slow, fast, each at -40, 27, 85 C | VDD itself | | 2.82 to 3.44, 1.92 to 2.82, 3.32 to 3.74 mV |

## Findings

- At slow the pair needs its sources at about 0.9 to 0.95 V for 10 to 50 uA, and VDD is 1.08 V. The capacitor can only fall by about 0.15 V before the pair cuts off, so a tail of 2.4 pF (40 x 40 um) still droops far enough to push the pair into weak inversion, and the step at slow and -40 C is 1.33 mV with the capacitor charged to VDD. Reaching 2.0 mV there needs about 1.6 times the trim capacitance.
- Scaling the table by that factor, every other corner then needs a level that falls with temperature, from about 1.08 V at -40 C to about 0.9 V at 85 C at tt (an estimate from the table, not simulated), and it must be met to about 20 mV, since the step moves by 0.2 to 0.25 mV for every 50 mV of level.
- The level must recharge the tail by the whole integration charge, about 2 x 170 fF x 0.6 V a decision, or 8 uA at 40 M decisions a second. A reference of about 1 uA cannot give that, an NMOS follower would need its gate about 0.5 V over VDD at slow, and a PMOS switch can only charge the capacitor to VDD. Charging to VDD and discharging to the level wastes the difference on every decision (0.35 V x 2.4 pF, 34 uA at fast).
- A tail charged to VDD has no level to generate, but its step follows VDD and the process: 1.92 to 3.74 mV over the three corners even with VDD itself as the tail, a ratio of 1.95 against the window's 1.5.

## Outcome

The capacitor tail was not built further. Its memory would be small, since the tail is set to one level in every reset, but it fails the trim window at slow on headroom and needs a level generator that the current budget does not allow. The second comparator keeps a static bias from a small reference and resets its nodes instead.

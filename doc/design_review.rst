Design review
=============

The plan was read by reviewers who had no part in it, with the specification and the locked limits. Each case below was worked by hand and is one that held. The plan was changed for every serious case, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A top-down trim search on the sign alone stops on the last code before the offset changes sign, so up to one whole step is left. With 2.5 mV steps and +7.3 mV of offset it keeps +2.3 mV.
     - serious
     - The procedure ends with a majority decision one LSB above mid-scale and moves one code when the residue is larger than that LSB.
     - tests/test_trim.py (offsets 0.1, 1.0, 1.7, 1.8 and 2.4 mV past a boundary, both signs, steps 2.0, 2.5 and 3.0 mV). offset_trimmed on the mismatch samples is not run yet; it needs the extracted layout.
   * - R2
     - With the trim on the StrongARM's inner nodes the referred step depends on both stages and on the latch threshold, and moves by 10 to 18 times from slow to fast.
     - serious
     - The trim capacitors sit on the preamplifier outputs, whose pair is held in weak inversion by a current-limited tail, and the step is centred at 2.45 mV.
     - comparator_trim bench (all 31 steps of one comparator at a corner). The trim_step row over mismatch samples and corners is in signoff/pending.
   * - R3
     - The N array fed VREFN on its high port leaves an NMOS to pull a plate up and a PMOS to pull one down, so both N rails stop near 0.5 V and a mid-scale input converts near code 569.
     - serious
     - Both arrays take VREFP and VREFN on the same ports, the logic drives the N side with the complement code, and the dummy's data is tied (0 on P, 1 on N).
     - dac_settle at slow (every N bottom plate within 1/4 LSB 7.8 ns after its edge). convert at typical, whose inputs include both full scales and both codes beside mid-scale.
   * - R4
     - Whole-converter decisions cost 19 to 26 s, so the trim and convert benches with their faults overrun the 120-minute stop.
     - serious
     - Offset and trim searches run short sample-and-compare steps on a reduced array load, votes stop once decided, and faults aim at short benches.
     - CPU time of every bench in the README's table of results.
   * - R5
     - The SNDR budget took the sampled error as 0.30 mV rms and gave the comparator noise at no corner, leaving between +0.3 and -0.6 dB.
     - minor
     - Comparator noise is sized at the fast corner and the sampled error is designed to half its limit.
     - noise and sample benches at every corner. The spectrum bench on the model is not built yet.
   * - R6
     - The bootstrap capacitors charge only in hold, so a sequence that starts in track leaves the sampling switches off for the first conversion.
     - minor
     - Reset leaves the sequencer in hold for at least one whole cycle before the first track.
     - convert, whose first judged conversion is the first after reset.
   * - R7
     - Tracking was stated as 62.5 ns, but SAMPLE falls on the falling edge of cycle 3.
     - minor
     - Tracking is 54.7 ns, which still leaves over 50 time constants.
     - convert (timing of the logic in the run).

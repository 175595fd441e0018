# JURIS

JURIS is a 10-bit, 4 MS/s differential SAR ADC hard macro on IHP SG13G2 for the IF path of a low-power radio. Its main figure is 56 dB SNDR, and it carries a 5-bit production offset trim in its comparator. It is built from sg13_lv devices only, runs from 1.08 to 1.32 V over -40 to 85 C, and converts ±0.9 V differential full scale.

Every switch pair is driven by one phase and its complement from plain inverters, with no non-overlap generator. The top-plate switches take the sampling phase first and the bottom-plate switches one inverter pair later, so the top plates float before any bottom plate moves. From then on the charge on the array is fixed, and the overlap of an input switch with its reference switch only draws charge from the input and the reference.

```
            PT,PTB                                   TRIM[4:0]
   SAMPLE ->[juris_phase]--PS,PSB------+                 |
               |                       v                 v
   VINP ------>|            [juris_frontend]  TOPP  [juris_comparator]--OUTP,OUTN,RDY--> logic
   VINN ------>+----------->  bootstrap P/N   ----->   preamp, StrongARM,
   VCM ---------------------> top switches    TOPN     trim, SR latch
                               | BPP[10:0]             ^ CMPCLK
                               | BPN[10:0]             |
   VREFP,VREFN ------------> [juris_dac] x2 <-- DP,DN --- logic (juris_sar)
```

## Results

JURIS converts on transistors with the phase drivers, the sampling front end and the trimmed comparator drawn and simulated from their extracted netlists, and juris_dac as its schematic. Its eight DC inputs convert within 1 LSB after trim at tt, slow and fast, and the real-number model, with parameters from block runs at each corner, gives the same codes within 1 LSB. On the model the SNDR of a near-Nyquist sine is 60.7 dB at the worst corner, and all 40 mismatch-sampled arrays keep their DNL within ±0.25 LSB. The logic passes its self-checking bench and reset test, and routes clean with positive slack at slow and fast.

The figures below come from `signoff run signoff/juris.toml` on 2026-12-21, on the sources of this commit, which ended SIGNOFF OPEN with every failed item on `signoff/pending`. It took 70 minutes on 8 cores (452 CPU minutes). `.ci/run` on a clean clone of commit 8d2a06d with an empty HOME then exited 0 in 68 minutes with an identical values.csv, with SIGNOFF OPEN for signoff/juris.toml and juris_comparator.toml and SIGNOFF PASS for juris_phase.toml and juris_frontend.toml, and 406 tests passed. "Extracted" means that the drawn cells in the bench were simulated from their extracted netlists. doc/datasheet.md lists every row at every corner from the same run.

| Row | Limit | Worst | Where | Netlist | Bench, elapsed a run |
|---|---|---|---|---|---|
| convert_typical, code error of eight DC inputs | at most 2 LSB | 1 LSB | tt | extracted core | convert, 33 to 35 min in the whole run |
| dc_codes, the same after trim at every corner | at most 2 LSB | 1 LSB at every corner | tt, slow, fast | extracted core | convert |
| supply_current | at most 300 uA | 42.8 uA | tt | extracted core | convert |
| reference_current, reported | none | 18.7 uA | tt | extracted core | convert |
| offset_untrimmed, 5 samples a corner | within ±30 mV | 14.7 mV | fast, sample 5 | extracted core | trim, 6 to 11 min a sample |
| trim_step, mean and carry step | 2.0 to 3.0 mV | mean 2.34 to 2.81 mV; carry 1.81 to 3.19 mV, missed in 6 of 15 samples | slow samples 1 and 5, tt sample 4 | extracted core | trim |
| offset_trimmed, 5 samples a corner | within ±2.0 mV | -1.70 mV | fast, sample 5 | extracted core | trim |
| offset_trimmed_typical (stretch) | within ±1.0 mV | -1.42 mV, missed | tt, sample 5 | extracted core | trim |
| bias_startup | at most 1000 ns | 175 ns | fast | extracted comparator | startup, 1 min |
| sampled_error | at most 0.88 mV | 0.28 mV | fast | extracted core | sample, 2 min |
| float_margin (project row) | at least 30 ps | 48 ps | slow | extracted core | sample |
| comparator_noise, an estimate from .noise | none | 214 uV | fast | extracted comparator | noise, 0.3 min |
| overlap_qv at the driver's edge, one side | none | 60.7 fF | fast | extracted phase and front end | overlap, 3 min |
| overlap_input_charge, one side | none | -27.3 fC | fast | extracted phase and front end | overlap |
| overlap_reference_charge, one side | none | 27.3 fC | fast | extracted phase and front end | overlap |
| trim_step_each_code, smallest of 31 steps at -40, 27 and 85 C (project row) | at least 2.0 mV | 2.15 mV | slow, -40 C | extracted comparator | comparator_trim, 9 to 13 min |
| trim_step_each_code_max, largest of 31 steps (project row) | at most 3.0 mV | 3.125 mV, missed (3.025 mV at tt) | slow, 85 C | extracted comparator | comparator_trim |
| trim_monotonic (project row) | 1 | 1 | every corner and temperature | extracted comparator | comparator_trim |
| array_settling and array_settling_p (project rows) | at most 0.25 LSB | 0.0052 LSB | fast | schematic array | dac_settle, 1 min |
| oxide_peak, over VDD at edges (project rows, four benches) | at most 100 mV | 89.4 mV (reference switches) | fast | as each bench | phase, frontend, dac_settle, comparator |
| oxide_time, longest over VDD a gate net (project rows) | at most 2 ns | 4.66 ns comparator (intp, intn), missed and out of reach after three attempts; 1.93 ns reference switches; 1.25 ns front end | slow | as each bench | frontend 9 min, comparator 7 min |
| oxide_settled (project rows) | 1 | 1 | every corner | as each bench | |
| area, reported | none | 32,273 um2 | | drawn cells and the estimated array | area, under 1 s |
| sndr, near-Nyquist sine | at least 56 dB | 60.7 dB (61.1 at tt, 61.3 at slow) | fast | model | spectrum, 2 min |
| sfdr (stretch) | at least 68 dB | 79.7 dB | fast | model | spectrum |
| dnl, share of 40 mismatch samples within ±0.5 LSB | at least 0.95 | 1.0 (every DNL within 0.25 LSB) | tt, 40 samples | model | linearity, 12 s a sample |
| model_agreement, model against transistor codes | at most 1 LSB | 1 LSB (0 at slow and fast) | tt | model and extracted core | convert |
| logic_bench, failed checks | at most 0 | 0 of 2976 | | RTL and model | logic, 2 s |
| logic_reset, unknown outputs after reset | at most 0 | 0 of 2871 bit checks | | RTL in Icarus | logic |
| flow_violations | at most 0 | 0 | | logic after the flow | flow, 3 min |
| flow_setup_slack | at least 0 ns | 0.917 ns | slow | logic after the flow | flow |
| flow_hold_slack | at least 0 ns | 0.184 ns | fast | logic after the flow | flow |

The trim steps of comparator_trim are referred to the comparator input, and those of the trim bench to the converter's input, through the array's attenuation. The convert bench first runs the trim procedure on the reduced array at its corner and sample, prints the code found, and then converts, in this order, positions 1020.5, 3.5, 880.5, 150.5, 700.5, 320.5, 512.5 and 511.5 LSB of full scale, the first right after reset. The trim bench runs on a reduced array (the MSB, the middle bits, the LSB and the dummy, each as one kit cap_cmim with one bit cell of juris_dac) with the drawn front end, phase drivers and comparator. It carries one transient a sample from step to step, and a majority batch runs two steps and repeats their answer when they agree, since the transient has no device noise. comparator_trim reads the latch 7.6 ns after the clock, since an earlier read caught undecided decisions at slow (doc/failures/comparator-trim-bench-read-window.md).

The runs took 70 and 68 minutes against CI's aim of 30, and the bench ceilings of the time budget (trim at most 3 CPU minutes a sample, convert at most 15 a corner) are missed: one trim sample at slow takes about 11 CPU minutes and convert 24 to 26 CPU minutes a corner alone (33 to 35 minutes under the load of the whole run), of which about 2 are the model's block runs (doc/failures/bench-cpu-on-extracted-netlists.md). The faults ran after the other checks and all four were caught: the exchanged PS and PSB labels of juris_phase by LVS, the bit cell's NAND on PS in place of PSB by array_settling_p, bit 8 of the arrays built from the 128-unit group by dnl (0 of 40 samples within ±0.5 LSB), and the trial code preset in cycle 2 in place of cycle 1 by logic_bench (70 failed checks).

The trim procedure on the model, with 0.35 mV rms of comparator noise and a mismatch-sampled array, leaves every one of eleven known offsets from -29 to +28.4 mV within ±1.6 mV (tests/test_model_trim.py, table in doc/datasheet.md). The carry step of the trim bench spreads from 1.81 to 3.19 mV, while the comparator alone under mismatch keeps it within 2.45 to 2.8 mV at tt. The trim bench's offset searches depend on the decisions before them by up to 0.56 mV, which accounts for much of the spread (doc/failures/trim-carry-spread-with-mismatch.md). No fix has been tried.

### Drawn cells

Each drawn cell has a configuration of its own, of kind analog, with DRC, LVS, capacitance extraction and one row on the cell alone.

| Cell | Area | DRC, LVS | Row on the cell alone | tt | slow | fast |
|---|---|---|---|---|---|---|
| juris_phase | 84.6 um2 | clean, match | PT fall to PSB rise, at least 100 ps | 217 ps | 348 ps | 149 ps |
| juris_frontend | 2,726 um2 | clean, match | tracking error at the end of sampling, at most 0.44 mV | 0.014 mV | 0.002 mV | 0.166 mV |
| juris_comparator | 15,107 um2 | clean, match | decision time for 0.88 mV about its trip point, at most 3 ns | 1.93 ns | 3.21 ns, missed | 1.37 ns |

The comparator draws every finger of its wide devices as a device of its own, so that its input pair (ABBA in three wells with dummies) and its StrongARM pairs can be interleaved. Its trim banks alternate intp and intn columns symmetric about the centre line, with 1.34 um units read in from the kit's cmim PCell. The latch, its buffers, the SR latch and the ready gate form one compact block with a channel of its own, where their nets carry 4 to 15 fF of wiring, and the integrating nodes carry 76 and 91 fF. The decision time is 0.21 ns over its limit at slow after three attempts on the layout and one on the tail current, which met it but pushed the trim step over 3.0 mV (doc/failures/juris_comparator-drawn-decision-time.md). The cells' figures come from `signoff run signoff/juris_phase.toml`, `juris_frontend.toml` and `juris_comparator.toml` on the same sources.

![The drawn core: juris_phase, juris_frontend and juris_comparator, left to right](doc/juris_core.png)

The picture is made by `make core-png` (layout/render.py) from the built GDS. The crossings of process, supply, temperature and passives that the locked corners do not hold are run by `make crossings`, outside CI, and recorded with every figure in doc/crossings.md, made at commit e46f1e9. bias_startup, the sampled error, the float margin, the array settling and the decision time hold at every crossing. The trim step window (1.8 mV at ss with bcs passives, 3.125 mV at ss and 85 C), the oxide durations of the comparator and the array's reference switches, and the phase bench at ff, 1.32 V and -40 C, which finds no operating point, are missed and listed in signoff/pending.

## Set-up and use

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. ngspice 45 with d_cosim, Icarus and libngspice, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout, Python 3 and the IHP SG13G2 PDK under `$PDK_ROOT` are also needed.

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make convert` | builds the logic, the layouts and a Python environment, trims the comparator and converts eight DC inputs at typical on transistors, and prints the codes |
| `make test` | builds the same and passes the tests of the logic, the model, the trim procedure and the measurements |

`make convert` exits with signoff's status, and prints the codes of the transistors and of the model either way.

`make signoff` runs the whole sign-off (`signoff run signoff/juris.toml`), and `.ci/run` is what CI runs on every landing. Items that are not met yet are listed in `signoff/pending`, which CI prints. `make datasheet` writes the plots and the table of rows of doc/datasheet.md from the figures of the last `make signoff`.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and juris_adc.spice, which only wires them and holds the wire loads between them |
| layout/ | one Magic Tcl script a drawn cell, the comparator's trim unit from the kit's PCell, and the core's picture |
| rtl/ | juris_sar.sv, the sequencer and SAR register |
| model/ | juris_adc_model.sv, the real-number model of the front end, the arrays and the comparator, and its bench |
| benches/ | ngspice decks, the d_cosim wrapper of the logic, and the SystemVerilog benches of the logic and the model |
| flow/ | the OpenROAD flow settings, constraints and reports of juris_sar |
| juris/ | Python: the trim procedure, the model's block runs, the command benches and their measurements |
| tests/ | pytest, with inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the converter's configuration, its locked limits, one configuration a drawn cell, and the pending list |
| crossings/ | the configuration of the corner crossings, run outside CI |
| doc/ | the datasheet and its plots, the design review, the crossings, the core's picture and one note for each design failure in doc/failures/ |

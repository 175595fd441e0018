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

JURIS converts on transistors with the phase drivers, the sampling front end and the second comparator drawn and simulated from their extracted netlists, and juris_dac as its schematic. The second comparator returns every node of its preamplifier to one state before each integration, so its trip point no longer depends on the decisions before it (doc/comparator.md). Its eight DC inputs convert with no code error after trim at tt, slow and fast, and the real-number model, with parameters from block runs at each corner, gives the same codes. On the model the SNDR of a near-Nyquist sine is 60.97 dB at the worst corner, and all 40 mismatch-sampled arrays keep their DNL within ±0.25 LSB. The logic passes its self-checking bench and reset test, and routes clean with positive slack at slow and fast.

The figures below come from `.ci/run` on a clean clone of commit 48a68f2 with an empty HOME on 2026-12-22, which exited 0 with SIGNOFF OPEN for signoff/juris.toml and SIGNOFF PASS for the three drawn cells' configurations, and 447 tests passed. It took 36 minutes on 8 cores and 251 CPU minutes (user plus system time from `/usr/bin/time -v`), over the 200 CPU minutes of the budget (doc/failures/ci-cpu-extracted-second-comparator.md). The CPU of each bench was read from /proc every second for every process of the run. "Extracted" means that the drawn cells in the bench were simulated from their extracted netlists. doc/datasheet.md lists every row at every corner.

| Row | Limit | Worst | Where | Netlist | Bench, CPU minutes in the run |
|---|---|---|---|---|---|
| convert_typical, code error of eight DC inputs | at most 2 LSB | 0 LSB | tt | extracted core | convert, 34.5 |
| dc_codes, the same after trim at every corner | at most 2 LSB | 0 LSB at every corner | tt, slow, fast | extracted core | convert |
| supply_current | at most 300 uA | 44.9 uA | tt | extracted core | convert |
| reference_current, reported | none | 18.7 uA | tt | extracted core | convert |
| offset_untrimmed, 5 samples a corner | within ±30 mV | 4.09 mV | fast, sample 1 | extracted core | trim, 64.1 |
| trim_step, mean and carry step | 2.0 to 3.0 mV | 2.16 to 3.03 mV, the mean of tt sample 2 missed | tt, sample 2 | extracted core | trim |
| offset_trimmed, 5 samples a corner | within ±2.0 mV | -1.75 mV | slow, sample 2 | extracted core | trim |
| offset_trimmed_typical (stretch) | within ±1.0 mV | -1.73 mV, missed | tt, sample 3 | extracted core | trim |
| trim_range, smaller move from code 16 (project row) | at least 28.3 mV | 37.1 mV | tt, sample 3 | extracted core | trim |
| comparator_memory (project row) | at most 0.2 mV | 0.117 mV | tt | extracted core | memory, 19.6 |
| bias_startup | at most 1000 ns | 424 ns | fast | extracted comparator | startup, 0.7 |
| sampled_error | at most 0.88 mV | 0.089 mV | fast | extracted core | sample, 2.5 |
| float_margin (project row) | at least 30 ps | 46 ps | slow | extracted core | sample |
| comparator_noise, an estimate from .noise | none | 168 uV | fast | extracted comparator | noise, 0.4 |
| noise_budget (project row) | at most 350 uV | 168 uV | fast | extracted comparator | noise |
| overlap_qv at the driver's edge, one side | none | 59.2 fF | fast | extracted phase and front end | overlap, 4.2 |
| overlap_input_charge, one side | none | -26.7 fC | fast | extracted phase and front end | overlap |
| overlap_reference_charge, one side | none | 26.7 fC | fast | extracted phase and front end | overlap |
| trim_step_each_code, smallest of 31 steps at -40, 27 and 85 C (project row) | at least 2.0 mV | 2.0 mV | fast, 85 C | extracted comparator | comparator_trim, 93.9 |
| trim_step_each_code_max, largest of 31 steps (project row) | at most 3.0 mV | 2.875 mV | tt, -40 C and slow, 85 C | extracted comparator | comparator_trim |
| trim_monotonic (project row) | 1 | 1 | every corner and temperature | extracted comparator | comparator_trim |
| array_settling and array_settling_p (project rows) | at most 0.25 LSB | 0.0052 LSB | fast | schematic array | dac_settle, 0.5 |
| oxide_peak, over VDD at edges (project rows, four benches) | at most 100 mV | 89.4 mV (reference switches), 88.6 mV (comparator) | fast | as each bench | phase 0.9, frontend 7.8, dac_settle, comparator 8.0 |
| oxide_time, longest over VDD a gate net (project rows) | at most 2 ns | 1.93 ns reference switches, 1.53 ns comparator, 1.25 ns front end, 0.55 ns phase inverters | slow | as each bench | |
| oxide_settled (project rows) | 1 | 1 | every corner | as each bench | |
| area, reported | none | 34,205 um2 | | drawn cells and the estimated array | area |
| sndr, near-Nyquist sine | at least 56 dB | 60.97 dB (60.98 at tt, 61.25 at slow) | fast | model | spectrum, 2.3 |
| sfdr (stretch) | at least 68 dB | 81.4 dB (81.5 at fast, 83.6 at slow) | tt | model | spectrum |
| dnl, share of 40 mismatch samples within ±0.5 LSB | at least 0.95 | 1.0 (every DNL within 0.25 LSB) | tt, 40 samples | model | linearity, 2.1 |
| model_agreement, model against transistor codes | at most 1 LSB | 0 LSB | every corner | model and extracted core | convert |
| logic_bench, failed checks | at most 0 | 0 of 2976 | | RTL and model | logic, under 0.1 |
| logic_reset, unknown outputs after reset | at most 0 | 0 of 2871 bit checks | | RTL in Icarus | logic |
| flow_violations | at most 0 | 0 | | logic after the flow | flow, 0.7 |
| flow_setup_slack | at least 0 ns | 0.917 ns | slow | logic after the flow | flow |
| flow_hold_slack | at least 0 ns | 0.184 ns | fast | logic after the flow | flow |

The trim steps of comparator_trim are referred to the comparator input, and those of the trim bench and the memory to the converter's input, through the array's attenuation. The convert bench first runs the trim procedure on the reduced array at its corner and sample, prints the code found, and then converts, in this order, positions 1020.5, 3.5, 880.5, 150.5, 700.5, 320.5, 512.5 and 511.5 LSB of full scale, the first right after reset. The trim bench runs on a reduced array (the MSB, the middle bits, the LSB and the dummy, each as one kit cap_cmim with one bit cell of juris_dac) with the drawn front end, phase drivers and comparator. It carries one transient a sample from step to step, tracks for 3.5 cycles before each decision as a conversion does, and lets one step stand for a majority batch, since decisions no longer depend on the ones before them. comparator_trim runs one transient a temperature, a decision a cycle of the converter's clock, with the trim code changed in reset. The memory bench finds the trip point after nine decision histories on the trim bench's topology (doc/failures/juris_comparator-memory.md).

The comparator benches hold most of CI's CPU, comparator_trim 93.9 CPU minutes and the trim bench 64.1, because the extracted comparator has 289 transistors against the schematic's 116. Both the 30 minutes on 8 cores and the 200 CPU minutes of the budget are missed. The faults ran after the other checks and all four were caught: the exchanged PS and PSB labels of juris_phase by LVS, the bit cell's NAND on PS in place of PSB by array_settling_p, bit 8 of the arrays built from the 128-unit group by dnl, and the trial code preset in cycle 2 in place of cycle 1 by logic_bench.

The converter draws 44.9 uA at tt, against the 25 uA aimed for. The comparator draws about 42 uA clocked as in a conversion and 1.9 uA with its clock held low, where its schematic with estimated wiring drew 29.5 uA clocked (doc/comparator.md). The trim procedure on the model, with 0.35 mV rms of comparator noise and a mismatch-sampled array, leaves every one of eleven known offsets from -29 to +28.4 mV within ±1.6 mV (tests/test_model_trim.py, table in doc/datasheet.md).

### Drawn cells

Each drawn cell has a configuration of its own, of kind analog, with DRC, LVS, capacitance extraction and one row on the cell alone.

| Cell | Area | DRC, LVS | Row on the cell alone | tt | slow | fast |
|---|---|---|---|---|---|---|
| juris_phase | 84.6 um2 | clean, match | PT fall to PSB rise, at least 100 ps | 217 ps | 348 ps | 149 ps |
| juris_frontend | 2,726 um2 | clean, match | tracking error at the end of sampling, at most 0.44 mV | 0.014 mV | 0.002 mV | 0.166 mV |
| juris_comparator | 17,040 um2 | clean, match | decision time for 0.88 mV about its trip point, at most 3 ns | 1.74 ns | 2.84 ns | 1.34 ns |

The comparator draws every finger of its wide devices as a device of its own. Its latch block and input pair are mirrored about the centre line, the pair as ABBA fingers in one VDD well with dummies at the ends, and its trim columns alternate intp and intn about the same line with 1.61 um units read in from the kit's cmim PCell. intp and intn carry 95.9 and 97.1 fF of wiring, and the offset at code 16 without mismatch is 0.10 to 0.49 mV at every corner and temperature. The cells' figures come from the same CI run.

![The drawn core: juris_phase, juris_frontend and juris_comparator, left to right](doc/juris_core.png)

The picture is made by `make core-png` (layout/render.py) from the built GDS. The crossings of process, supply, temperature and passives that the locked corners do not hold are run by `make crossings`, outside CI, and recorded with every figure in doc/crossings.md. The run of 2026-12-22 on the redrawn comparator holds bias_startup, the sampled error, the float margin, the array settling, the decision time (2.42 ns at worst) and the comparator's oxide rows at every crossing. The smallest trim step (1.55 mV at ss with bcs passives and -40 C, 1.8 mV at ff, 1.08 V and -40 C with bcs passives), the oxide duration of the array's reference switches (2.23 ns at ss and 85 C) and the phase bench at ff, 1.32 V and -40 C, which finds no operating point, are missed and listed in signoff/pending. The crossing run took 100 CPU minutes.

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

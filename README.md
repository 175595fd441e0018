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

The first cut works on transistors at every corner. The figures below come from `signoff run signoff/juris.toml` in `.ci/run` on a clean clone at commit 0e2bd5a, on 2026-12-20. The same figures came from the run at commit b649501, which timed the benches. Every figure is from the schematic netlists with estimated wire loads, since no cell is drawn yet. The verdict of that run was SIGNOFF OPEN, with every unmet or unbuilt row listed in `signoff/pending`.

| Row | Limit | Worst | Where | Bench, CPU a run |
|---|---|---|---|---|
| convert_typical, code error of eight DC inputs | at most 2 LSB | 0 LSB | tt | convert, 11 to 14 min |
| dc_codes, the same at every corner | at most 2 LSB | 0 LSB | tt, slow, fast | convert |
| supply_current | at most 300 uA | 36.2 uA | tt | convert |
| reference_current, reported | none | 18.6 uA | tt | convert |
| offset_untrimmed, 5 samples a corner | within ±30 mV | -8.44 mV | fast, sample 1 | trim, 7 to 8 min |
| trim_step, mean and carry step, 5 samples a corner | 2.0 to 3.0 mV | 2.31 to 2.94 mV | tt, sample 3 | trim |
| offset_trimmed, 5 samples a corner | within ±2.0 mV | -1.56 mV | slow, sample 1 | trim |
| offset_trimmed_typical (stretch) | within ±1.0 mV | -1.44 mV, missed | tt, sample 4 | trim |
| sampled_error | at most 0.88 mV | 0.47 mV | fast | sample, 1.1 min |
| comparator_noise, an estimate from .noise | none | 220 uV | fast | noise, 4 s |
| overlap_qv at the driver's edge, one side | none | 43.5 fF | fast | overlap, 2.2 min |
| overlap_input_charge, one side | none | -19.6 fC | fast | overlap |
| overlap_reference_charge, one side | none | 19.6 fC | fast | overlap |
| float_margin (project row) | at least 30 ps | 77 ps | slow | sample |
| trim_step_each_code, smallest of 31 steps at -40, 27 and 85 C (project row) | at least 2.0 mV | 2.18 mV | slow, -40 C | comparator_trim, 3.3 min |
| trim_step_each_code_max, largest of 31 steps (project row) | at most 3.0 mV | 2.85 mV | slow, 85 C | comparator_trim |
| trim_monotonic (project row) | 1 | 1 | every corner and temperature | comparator_trim |
| array_settling, N array 7.8 ns after an MSB or carry edge (project row) | at most 0.25 LSB | 0.0052 LSB | fast | dac_settle, 0.5 min |
| array_settling_p, P array (project row) | at most 0.25 LSB | 0.0052 LSB | fast | dac_settle |
| sndr, sfdr, dnl, model_agreement | | not built | | the model is not built yet |
| logic_bench, logic_reset, flow rows | | not built | | not built yet |
| area | | not built | | no cell is drawn yet |

The trim steps of comparator_trim are referred to the comparator input. The array attenuates the input by about 4%, and the trim bench, which works from the converter's input, includes that. The whole sign-off takes about 195 CPU minutes, 23 to 26 minutes on 8 cores. The convert bench converts, in this order, positions 1020.5, 3.5, 880.5, 150.5, 700.5, 320.5, 512.5 and 511.5 LSB of full scale, the first right after reset, and its trim stays at code 16. The trim bench runs on a reduced array (the MSB, the middle bits, the LSB and the dummy, each as one kit cap_cmim with one bit cell of juris_dac) and includes the front end and the phase drivers.

## Set-up and use

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. ngspice 45 with d_cosim and Icarus, Icarus Verilog, Verilator, Python 3 and the IHP SG13G2 PDK under `$PDK_ROOT` are also needed.

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make convert` | builds the logic and a Python environment, then converts eight DC inputs at typical on transistors and prints the codes |
| `make test` | builds the same and passes the tests of the logic, the trim procedure and the measurements |

`make signoff` runs the whole sign-off (`signoff run signoff/juris.toml`), and `.ci/run` is what CI runs on every landing. Items that are not met yet are listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and juris_adc.spice, which only wires them |
| rtl/ | juris_sar.sv, the sequencer and SAR register |
| benches/ | ngspice decks, and the d_cosim wrapper of the logic |
| juris/ | Python: the trim procedure, the command benches and their measurements |
| tests/ | pytest, with inputs in tests/cases/ |
| signoff/ | the configuration, its locked limits and the pending list |
| doc/ | the design review and one note for each design failure in doc/failures/ |

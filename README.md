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

RESULTS_TABLE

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

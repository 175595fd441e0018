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

JURIS converts on transistors at every corner, with the phase drivers, the sampling front end and the trimmed comparator drawn and simulated from their extracted netlists, and juris_dac as its schematic. The figures below come from `.ci/run` on a clean clone at commit @COMMIT@, on 2026-12-21 (`signoff run` on each configuration in signoff/). Its verdict for signoff/juris.toml was @VERDICT@, with every unmet or unbuilt row listed in `signoff/pending`. "Extracted" means that the drawn cells in the bench were simulated from their extracted netlists.

@TABLE@

The trim steps of comparator_trim are referred to the comparator input, and those of the trim bench to the converter's input, through the array's attenuation. The convert bench first runs the trim procedure on the reduced array at its corner and sample, prints the code found, and then converts, in this order, positions 1020.5, 3.5, 880.5, 150.5, 700.5, 320.5, 512.5 and 511.5 LSB of full scale, the first right after reset. The trim bench runs on a reduced array (the MSB, the middle bits, the LSB and the dummy, each as one kit cap_cmim with one bit cell of juris_dac) with the drawn front end, phase drivers and comparator. It carries one transient a sample from step to step, and a majority batch runs two steps and repeats their answer when they agree, since the transient has no device noise.

@CPU@

### Drawn cells

Each drawn cell has a configuration of its own, of kind analog, with DRC, LVS, capacitance extraction and one row on the cell alone.

@CELLS@

![The drawn core: juris_phase, juris_frontend and juris_comparator, left to right](doc/juris_core.png)

The picture is made by `make core-png` (layout/render.py) from the built GDS. The crossings of process, supply, temperature and passives that the locked corners do not hold are run by `make crossings`, outside CI, and recorded with every figure in doc/crossings.md.

## Set-up and use

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. ngspice 45 with d_cosim, Icarus and libngspice, Icarus Verilog, Verilator, Magic, Netgen, KLayout, Python 3 and the IHP SG13G2 PDK under `$PDK_ROOT` are also needed.

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make convert` | builds the logic, the layouts and a Python environment, trims the comparator and converts eight DC inputs at typical on transistors, and prints the codes |
| `make test` | builds the same and passes the tests of the logic, the trim procedure and the measurements |

`make convert` exits with signoff's status, which is 1 until the real-number model exists, because the convert bench's model_agreement row has no value yet. The codes are printed either way.

`make signoff` runs the whole sign-off (`signoff run signoff/juris.toml`), and `.ci/run` is what CI runs on every landing. Items that are not met yet are listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and juris_adc.spice, which only wires them and holds the wire loads between them |
| layout/ | one Magic Tcl script a drawn cell, the comparator's trim unit from the kit's PCell, and the core's picture |
| rtl/ | juris_sar.sv, the sequencer and SAR register |
| benches/ | ngspice decks, and the d_cosim wrapper of the logic |
| juris/ | Python: the trim procedure, the command benches and their measurements |
| tests/ | pytest, with inputs in tests/cases/ |
| signoff/ | the converter's configuration, its locked limits, one configuration a drawn cell, and the pending list |
| crossings/ | the configuration of the corner crossings, run outside CI |
| doc/ | the design review, the crossings, the core's picture and one note for each design failure in doc/failures/ |

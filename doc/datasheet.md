# JURIS datasheet

JURIS is a 10-bit, 4 MS/s differential SAR ADC hard macro on IHP SG13G2 for the IF path of a low-power radio. It converts ±0.9 V differential full scale around a 0.45 V common mode from a 1.08 to 1.32 V supply over -40 to 85 C. The sampling switches are bootstrapped, the two binary arrays of 1024 unit cap_cmim a side switch their bottom plates between VREFP and VREFN, and a preamplified StrongARM comparator carries a 5-bit offset trim. Every switch pair is driven by one phase and its complement from plain inverters. The top plates float first, so the overlap of the bottom-plate switches only draws charge from the input and the reference.

The macro is the analog core juris_adc (juris_phase, juris_frontend, two juris_dac arrays and juris_comparator) and the sequencer juris_sar, which is synthesised and placed with the kit's standard cells.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VINP, VINN | analog in | differential input, 0.45 V common mode |
| VREFP, VREFN | analog in | references, 0.9 V and 0 V |
| VCM | analog in | top-plate common mode, 0.45 V |
| CLK | in | 64 MHz conversion clock, 16 cycles a conversion |
| RST_N | in | asynchronous reset, low active |
| TRIM[4:0] | in | comparator offset trim, offset binary around code 16 |
| CODE[9:0] | out | result, offset binary, 512 at zero input |
| VALID | out | high for one clock cycle when CODE is new |
| VDD, VSS | supply | 1.2 V nominal |

Between the two parts run SAMPLE, CMPCLK, DP[9:0] and DN[9:0] from juris_sar to juris_adc, and OUTN (the comparator decision, high when the input lies above the trial level) back.

## Timing

One conversion takes 16 cycles of CLK (250 ns).

```
cycle     | 15 | 0  | 1  | 2  | 3  | 4  | 5  | .. | 12 | 13 | 14 | 15 |
CLK       _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_| .. |‾|_|‾|_|‾|_|‾|_|
SAMPLE    ____|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_________________________________
DP, DN    ==last==|x|=mid-scale======|=bit 9=|=bit 8=| ..  |=bit 0=|==
CMPCLK    _____________________________|‾|_|‾|_ .. _|‾|_____________
CODE      ==previous result==================================|=new==
VALID     ___________________________________________________|‾‾|___
```

- SAMPLE rises with cycle 0 and falls on the falling edge of cycle 3, which gives 54.7 ns of tracking.
- DP is preset to mid-scale (1000000000) on the falling edge of cycle 1, and DN is its complement. The preset holds until the first decision is stored.
- CMPCLK fires ten times, in cycles 4 to 13. Each decision is stored on the falling edge of its cycle, and the next bit is set to 1 at the same edge.
- CODE and VALID are registered on the rising edge that starts cycle 14.
- Reset puts the sequencer into cycle 14, so at least one whole hold cycle precedes the first track and the bootstrap capacitors are charged before the first sample.

## Offset trim

The trim code is found once in production with the inputs shorted. A binary search from the top bit keeps each bit by the majority of five MSB decisions at mid-scale and ends on the highest code whose offset is not above zero. One closing majority of 31 decisions at code 513 then moves the trim up one code when the residue is more than one LSB below zero. The procedure is juris/trim.py.

## Model

model/juris_adc_model.sv is a real-number model of the front end, both arrays and the comparator, driven by juris_sar itself. Each bench that uses it first runs the blocks at its own corner and writes the parameters (juris/model.py).

| Parameter | Block run |
|---|---|
| Each bit's capacitance on both sides, and the array's top-plate parasitic | one-point .ac of both juris_dac arrays, one bottom plate driven at a time, so that mismatch draws of every unit are kept |
| Top-plate parasitic of the front end and the comparator | .ac of juris_frontend in hold and juris_comparator in reset |
| Comparator offset at every trim code, and decision time | bisection on the extracted comparator at codes 0, 16, 31 and the code in use, straight lines between |
| Comparator noise | .noise estimate of the extracted comparator |
| Sampled error against input, and tracking time constant | nine DC levels over full scale through juris_adc with the arrays lumped, fitted by a cubic |

The model leaves out the sampling (kT/C) noise, about 47 uV differential against 508 uV of quantisation noise, and the front end's dynamic nonlinearity beyond its tracking time constant. The sampled_error row on the transistors bounds the latter. The straight lines between searched trim codes do not hold the carry step from code 15 to 16.

## Figures

Every row of the specification and of the project is listed below at each corner, with its limit and where its figure comes from. Rows under samples give the worst sample of the corner, the dnl row the share of its 40 samples that met ±0.5 LSB, and rows at three temperatures the worst temperature.

<!-- Rows below are written by `make datasheet` from build/signoff/juris/spec/values.csv. -->
<!-- End of the written rows. -->

## Plots

The plots are written by `make datasheet` (juris/plots.py) from the same run.

- Model spectrum at the corner of the lowest SNDR: ![spectrum](datasheet/spectrum.png)
- DNL and INL of the model with the array of one mismatch sample: ![dnl](datasheet/dnl_inl.png)
- Overlap Qv and the charge drawn from the input against the phase edge time: ![overlap](datasheet/overlap.png)
- Comparator offset against trim code at -40, 27 and 85 C: ![trim](datasheet/trim.png)
- The drawn core: ![core](juris_core.png)

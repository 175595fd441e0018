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

The TRIM code is found once in production with the inputs shorted. Offsets and residues in this section are the differential input at which the decision at mid-scale flips, so a positive offset makes shorted inputs convert below 512. A higher TRIM code lowers the offset.

A binary search from the top bit ends on the lowest TRIM code at which a majority of five conversions of the shorted inputs gives CODE[9] = 1. One closing majority of 31 conversions then lowers a TRIM code above 0 by one when CODE is 513 or more, which is when the residue is more than one LSB below zero. The procedure is juris/trim.py.

On the model, with 0.35 mV rms of comparator noise and an array whose every unit is drawn with the kit's cap_cmim mismatch, the procedure leaves every residue of the cases in tests/cases/model_trim_offsets.txt within ±1.6 mV (`build/venv/bin/python -m juris.modeltrim`, also run by tests/test_model_trim.py). The residue holds the array's mismatch at mid-scale as well as the comparator's offset.

| Case | Trip point at TRIM 16 | Step | TRIM | Residue |
|---|---|---|---|---|
| neg_large | -29.00 mV | 2.50 mV | 5 | -1.578 mV |
| neg_mid | -14.70 mV | 2.30 mV | 10 | -0.900 mV |
| neg_small | -3.10 mV | 2.80 mV | 15 | -0.272 mV |
| neg_half | -1.20 mV | 2.00 mV | 16 | -1.450 mV |
| zero | 0.00 mV | 2.50 mV | 16 | -0.186 mV |
| pos_half | +1.25 mV | 3.00 mV | 17 | -1.559 mV |
| pos_small | +4.60 mV | 2.20 mV | 18 | +0.302 mV |
| pos_mid | +17.90 mV | 2.70 mV | 23 | -1.041 mV |
| pos_large | +28.40 mV | 2.50 mV | 27 | +0.729 mV |
| narrow | +8.00 mV | 2.00 mV | 20 | +0.107 mV |
| wide | -8.00 mV | 3.00 mV | 14 | -1.553 mV |

## Logic

juris_sar is synthesised and placed and routed by the kit's stock OpenROAD flow (flow/config.mk, `build/venv/bin/python -m juris.flow`). It is timed at the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty with a 5% derate on every delay. The constraints are in flow/constraint.sdc.

| Port | Constraint |
|---|---|
| clk | 64 MHz |
| cmp_clk | generated clock through the gate alone, which leaves the block |
| cmp | arrives 3.2 ns after cmp_clk rises (2.84 ns decision of the extracted comparator at slow, and 0.36 ns for its SR latch and the wire) |
| sample, dp, dn | settle within 2 ns of the falling edge of clk |
| rst_n, code, valid | 20% of the period |

The enable of the AND gate that makes cmp_clk is not checked by OpenSTA, since nothing inside the block is clocked by cmp_clk. The report script adds a setup and a hold check on it at both corners. The flow's own hold repair does not see those checks.

## Model

model/juris_adc_model.sv is a real-number model of the front end, both arrays and the comparator, driven by juris_sar itself. Each bench that uses it first runs the blocks at its own corner and writes the parameters (juris/model.py).

| Parameter | Block run |
|---|---|
| Each bit's capacitance on both sides, and the array's top-plate parasitic | one-point .ac of both juris_dac arrays, one bottom plate driven at a time, so that mismatch draws of every unit are kept |
| Top-plate parasitic of the front end and the comparator | .ac of juris_frontend in hold and juris_comparator in reset |
| Comparator offset at every trim code, and decision time | bisection on the extracted comparator at codes 0, 16, 31 and the code in use, straight lines between |
| Comparator noise | .noise estimate of the extracted comparator |
| Sampled error against input, and tracking time constant | nine DC levels over full scale through juris_adc with the arrays lumped, fitted by a cubic |

The model leaves out the sampling (kT/C) noise, about 47 uV differential against 508 uV of quantisation noise, and the front end's dynamic nonlinearity beyond its tracking time constant. The sampled_error row holds nine DC levels on the transistors, so it does not bound the dynamic part, and no bench in CI measures that part on the transistors. The straight lines between searched trim codes do not hold the carry step from code 15 to 16.

## Figures

Every row of the specification and of the project is listed below at each corner, with its limit and where its figure comes from. The figures come from `.ci/run` on a clean clone of commit 48a68f2 on 2026-12-22. Rows that miss their limit are listed in signoff/pending with their reasons: trim_step, whose mean step in one of the fifteen mismatch samples is 3.03 mV. Rows under samples give the worst sample of the corner, the dnl row the share of its 40 samples that met ±0.5 LSB, and rows at three temperatures the worst temperature.

<!-- Rows below are written by `make datasheet` from build/signoff/juris/spec/values.csv. -->

| Row | Limit | tt | slow | fast | Figure from |
|---|---|---|---|---|---|
| convert_typical | at most 2 LSB | 0 |  |  | transistors, drawn cells extracted, array schematic |
| dc_codes | at most 2 LSB | 0 | 0 | 0 | transistors, drawn cells extracted, array schematic |
| offset_untrimmed | -30 to 30 mV | -2.8438 | -3.9062 | 4.0938 | transistors, drawn cells extracted, reduced array |
| trim_step | 2 to 3 mV | 3.0312 | 2.2812 | 2.1562 | transistors, drawn cells extracted, reduced array |
| offset_trimmed | -2 to 2 mV | -1.7308 | -1.75 | -1.3125 | transistors, drawn cells extracted, reduced array |
| offset_trimmed_typical (stretch) | -1 to 1 mV | -1.7308 |  |  | transistors, drawn cells extracted, reduced array |
| bias_startup | at most 1000 ns | 273.05 | 200.77 | 424.39 | extracted comparator |
| sampled_error | at most 0.88 mV | 0.0853 | 0.0705 | 0.0892 | transistors, drawn cells extracted, array schematic |
| sndr | at least 56 dB | 60.981 | 61.245 | 60.973 | model, parameters from block runs at the corner |
| sfdr (stretch) | at least 68 dB | 81.382 | 83.63 | 81.5 | model, parameters from block runs at the corner |
| dnl | at least 0.95 | 1 (mean of 40 samples) |  |  | model, array from a .ac of juris_dac under mismatch |
| model_agreement | at most 1 LSB | 0 | 0 | 0 | model against the transistor codes of convert |
| supply_current | at most 300 uA | 44.948 |  |  | transistors, drawn cells extracted, array schematic |
| reference_current (stretch) | reported | 18.707 |  |  | transistors, drawn cells extracted, array schematic |
| comparator_noise (stretch) | reported | 141.01 | 110.83 | 167.95 | extracted comparator, .noise estimate |
| overlap_qv (stretch) | reported | 40.901 | 25.488 | 59.237 | transistors, phase and front end extracted, array schematic |
| overlap_input_charge (stretch) | reported | -18.405 | -11.47 | -26.657 | transistors, phase and front end extracted, array schematic |
| overlap_reference_charge (stretch) | reported | 18.405 | 11.47 | 26.657 | transistors, phase and front end extracted, array schematic |
| area (stretch) | reported | 34205 |  |  | drawn cells and the estimated array |
| logic_bench | at most 0 | 0 |  |  | RTL and model in Icarus |
| logic_reset | at most 0 | 0 |  |  | RTL and model in Icarus |
| flow_violations | at most 0 | 0 |  |  | logic after the OpenROAD flow |
| flow_setup_slack | at least 0 ns | 0.917 |  |  | logic after the OpenROAD flow |
| flow_hold_slack | at least 0 ns | 0.1839 |  |  | logic after the OpenROAD flow |
| float_margin | at least 30 ps | 282 | 46 | 214 | transistors, drawn cells extracted, array schematic |
| trim_step_each_code | at least 2 mV | 2.3 | 2.15 | 2 | extracted comparator |
| trim_step_each_code_max | at most 3 mV | 2.875 | 2.875 | 2.625 | extracted comparator |
| trim_monotonic | at least 1 | 1 | 1 | 1 | extracted comparator |
| noise_budget | at most 350 uV |  |  | 167.95 | extracted comparator, .noise estimate |
| trim_range | at least 28.3 mV | 37.125 |  |  | transistors, drawn cells extracted, reduced array |
| comparator_memory | at most 0.2 mV | 0.1174 | 0.0724 | 0.1102 | transistors, drawn cells extracted, reduced array |
| array_settling | at most 0.25 LSB | 6.1082e-05 | 2.6817e-05 | 0.0051569 | schematic array |
| array_settling_p | at most 0.25 LSB | 8.3682e-05 | 5.7829e-05 | 0.0051687 | schematic array |
| oxide_peak_phase | at most 100 mV | 17.86 | 25.32 | 12.6 | extracted phase drivers |
| oxide_time_phase | at most 2 ns | 0.2135 | 0.5497 | 0.1293 | extracted phase drivers |
| oxide_settled_phase | at least 1 | 1 | 1 | 1 | extracted phase drivers |
| oxide_peak_frontend | at most 100 mV | 39.37 | 63.83 | 34.95 | extracted front end |
| oxide_time_frontend | at most 2 ns | 1.0355 | 1.2492 | 1.04 | extracted front end |
| oxide_settled_frontend | at least 1 | 1 | 1 | 1 | extracted front end |
| oxide_peak_dac_settle | at most 100 mV | 69.04 | 82.04 | 89.37 | schematic array |
| oxide_time_dac_settle | at most 2 ns | 1.2105 | 1.9252 | 1.0273 | schematic array |
| oxide_settled_dac_settle | at least 1 | 1 | 1 | 1 | schematic array |
| oxide_peak_comparator | at most 100 mV | 83.59 | 71.87 | 88.57 | extracted comparator |
| oxide_time_comparator | at most 2 ns | 0.9112 | 1.5263 | 0.6315 | extracted comparator |
| oxide_settled_comparator | at least 1 | 1 | 1 | 1 | extracted comparator |

<!-- End of the written rows. -->

## Plots

The plots are written by `make datasheet` (juris/plots.py) from the same run.

- Model spectrum at the corner of the lowest SNDR: ![spectrum](datasheet/spectrum.png)
- DNL and INL of the model with the array of one mismatch sample: ![dnl](datasheet/dnl_inl.png)
- Overlap Qv and the charge drawn from the input against the phase edge time: ![overlap](datasheet/overlap.png)
- Comparator offset against trim code at -40, 27 and 85 C: ![trim](datasheet/trim.png)
- The drawn core: ![core](juris_core.png)

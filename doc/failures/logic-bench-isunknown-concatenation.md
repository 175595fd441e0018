# logic: Icarus finds unknown bits in a clean concatenation

## Symptom

The first run of the self-checking logic bench on the unchanged juris_sar reported an unknown output in every half cycle after reset, although every printed bit of sample, cmp_clk, dp, dn, code and valid was 0 or 1. With the check written as `$isunknown({sample, cmp_clk, dp, dn, code, valid})`, 736 of 2976 checks failed, all of them this one. The run was made by hand, outside signoff:

    iverilog -g2012 -o tb.vvp benches/logic/juris_sar_tb.sv model/juris_adc_model.sv rtl/juris_sar.sv
    vvp -n tb.vvp

in a folder holding juris_adc_model.params written from `juris.model.ideal()`.

## Cause

Icarus Verilog 13.0 returns 1 for `$isunknown` of a concatenation whatever its bits. A small module with a = 0 and b = 10'h200 printed 1 for `$isunknown({a, b})`, and 0 for the same bits through a continuous assignment to an 11-bit vector.

## Fix

The bench gathers the outputs into one 33-bit vector, `outputs`, and checks that. The same run then gave 0 failed checks of 2976. The reset test compares each output bit with 0 and 1 explicitly and does not use `$isunknown`.

JURIS sampled top-plate difference over full-scale DC inputs
.include ../ip/juris_adc.spice

* SUPPLY AND REFERENCES
* The deck powers up from zero, because the operating point of the whole converter does not
* converge at reltol 1e-4. The first sample comes a microsecond later, since the comparator's
* bias and the sources that its trickle holds take about 600 ns to settle at slow.
.param settle=1u
.csparam settle_s={settle}
vdd vdd 0 pwl(0 0 10n {vdd})
vrefp vrefp_source 0 pwl(0 0 10n {vref})
rrefp vrefp_source vrefp 10
vrefn vrefn_source 0 0
rrefn vrefn_source vrefn 10
vcm vcm_source 0 pwl(0 0 10n {vcm})
rcm vcm_source vcm 10

* INPUTS
* Nine levels from -0.9 to +0.9 V, each changed in the hold after its sample.
vvinp vinp_source 0 pwl(0 0 10n {vcm-0.45} {settle+281.25n} {vcm-0.45} {settle+282.25n} {vcm-0.3375} {settle+406.25n} {vcm-0.3375} {settle+407.25n} {vcm-0.225} {settle+531.25n} {vcm-0.225} {settle+532.25n} {vcm-0.1125} {settle+656.25n} {vcm-0.1125} {settle+657.25n} {vcm} {settle+781.25n} {vcm} {settle+782.25n} {vcm+0.1125} {settle+906.25n} {vcm+0.1125} {settle+907.25n} {vcm+0.225} {settle+1031.25n} {vcm+0.225} {settle+1032.25n} {vcm+0.3375} {settle+1156.25n} {vcm+0.3375} {settle+1157.25n} {vcm+0.45})
rvinp vinp_source vinp 100
vvinn vinn_source 0 pwl(0 0 10n {vcm+0.45} {settle+281.25n} {vcm+0.45} {settle+282.25n} {vcm+0.3375} {settle+406.25n} {vcm+0.3375} {settle+407.25n} {vcm+0.225} {settle+531.25n} {vcm+0.225} {settle+532.25n} {vcm+0.1125} {settle+656.25n} {vcm+0.1125} {settle+657.25n} {vcm} {settle+781.25n} {vcm} {settle+782.25n} {vcm-0.1125} {settle+906.25n} {vcm-0.1125} {settle+907.25n} {vcm-0.225} {settle+1031.25n} {vcm-0.225} {settle+1032.25n} {vcm-0.3375} {settle+1156.25n} {vcm-0.3375} {settle+1157.25n} {vcm-0.45})
rvinn vinn_source vinn 100

* CONTROL
* SAMPLE as the logic gives it, 54.7 ns of tracking in every 125 ns. The first code is held on
* the data inputs and the comparator stays in reset, as it is before the first decision.
vsample sample_source 0 pulse(0 {vdd} {settle+203.125n} 100p 100p 54.5875n 125n)
rsample sample_source sample 300
vcmpclk cmpclk 0 0
vdp9 dp9 0 {vdd}
vdp0 dp0 0 0
vdp1 dp1 0 0
vdp2 dp2 0 0
vdp3 dp3 0 0
vdp4 dp4 0 0
vdp5 dp5 0 0
vdp6 dp6 0 0
vdp7 dp7 0 0
vdp8 dp8 0 0
vdn9 dn9 0 0
vdn0 dn0 0 {vdd}
vdn1 dn1 0 {vdd}
vdn2 dn2 0 {vdd}
vdn3 dn3 0 {vdd}
vdn4 dn4 0 {vdd}
vdn5 dn5 0 {vdd}
vdn6 dn6 0 {vdd}
vdn7 dn7 0 {vdd}
vdn8 dn8 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
cload_outp outp 0 5f
cload_outn outn 0 5f

xadc vinp vinn vrefp vrefn vcm sample cmpclk dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 trim4 trim3 trim2 trim1 trim0 outp outn rdy vdd 0 juris_adc

* TOP SWITCH THRESHOLD
* A diode-connected copy of the top switch at 100 nA per square gives VCM plus its threshold.
vthsupply vddth 0 {vdd}
vthsource vths 0 {vcm}
ithreshold vddth vth 18.46u
xthreshold vth vth vths 0 sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

.control
save v(xadc.topp) v(xadc.topn) v(vinp) v(vinn) v(xadc.pt) v(vth) v(xadc.bpp9) v(xadc.bpn9)
let stop = settle_s + 1265.82e-9
tran 1n $&stop uic

* TOP-PLATE DIFFERENCE
* Read 7 ns after SAMPLE falls, just before the first decision would fire.
let at0 = settle_s + 257.812e-9
let at1 = settle_s + 264.812e-9
let at2 = settle_s + 382.813e-9
let at3 = settle_s + 389.813e-9
let at4 = settle_s + 507.813e-9
let at5 = settle_s + 514.813e-9
let at6 = settle_s + 632.813e-9
let at7 = settle_s + 639.813e-9
let at8 = settle_s + 757.813e-9
let at9 = settle_s + 764.813e-9
let at10 = settle_s + 882.813e-9
let at11 = settle_s + 889.813e-9
let at12 = settle_s + 1007.81e-9
let at13 = settle_s + 1014.81e-9
let at14 = settle_s + 1132.81e-9
let at15 = settle_s + 1139.81e-9
let at16 = settle_s + 1257.82e-9
let at17 = settle_s + 1264.82e-9
let vin_difference = v(vinp) - v(vinn)
let top_difference = v(xadc.topp) - v(xadc.topn)
meas tran vin_0 find vin_difference at=$&at0
meas tran top_0 find top_difference at=$&at1
meas tran vin_1 find vin_difference at=$&at2
meas tran top_1 find top_difference at=$&at3
meas tran vin_2 find vin_difference at=$&at4
meas tran top_2 find top_difference at=$&at5
meas tran vin_3 find vin_difference at=$&at6
meas tran top_3 find top_difference at=$&at7
meas tran vin_4 find vin_difference at=$&at8
meas tran top_4 find top_difference at=$&at9
meas tran vin_5 find vin_difference at=$&at10
meas tran top_5 find top_difference at=$&at11
meas tran vin_6 find vin_difference at=$&at12
meas tran top_6 find top_difference at=$&at13
meas tran vin_7 find vin_difference at=$&at14
meas tran top_7 find top_difference at=$&at15
meas tran vin_8 find vin_difference at=$&at16
meas tran top_8 find top_difference at=$&at17

* FLOAT MARGIN
* From the top switch gate crossing its threshold to 1 mV of motion on either MSB plate,
* at every level where both plates leave their input.
let float = v(xadc.pt) - v(vth)
let margins = vector(14)
meas tran float_1 when float=0 fall=2
meas tran heldp_1 find v(xadc.bpp9) at=$&float_1
let motion = abs(v(xadc.bpp9) - heldp_1)
meas tran movep_1 when motion=1m rise=1 from=$&float_1
meas tran heldn_1 find v(xadc.bpn9) at=$&float_1
let motion = abs(v(xadc.bpn9) - heldn_1)
meas tran moven_1 when motion=1m rise=1 from=$&float_1
let margins[0] = movep_1 - float_1
let margins[1] = moven_1 - float_1
meas tran float_2 when float=0 fall=3
meas tran heldp_2 find v(xadc.bpp9) at=$&float_2
let motion = abs(v(xadc.bpp9) - heldp_2)
meas tran movep_2 when motion=1m rise=1 from=$&float_2
meas tran heldn_2 find v(xadc.bpn9) at=$&float_2
let motion = abs(v(xadc.bpn9) - heldn_2)
meas tran moven_2 when motion=1m rise=1 from=$&float_2
let margins[2] = movep_2 - float_2
let margins[3] = moven_2 - float_2
meas tran float_3 when float=0 fall=4
meas tran heldp_3 find v(xadc.bpp9) at=$&float_3
let motion = abs(v(xadc.bpp9) - heldp_3)
meas tran movep_3 when motion=1m rise=1 from=$&float_3
meas tran heldn_3 find v(xadc.bpn9) at=$&float_3
let motion = abs(v(xadc.bpn9) - heldn_3)
meas tran moven_3 when motion=1m rise=1 from=$&float_3
let margins[4] = movep_3 - float_3
let margins[5] = moven_3 - float_3
meas tran float_4 when float=0 fall=5
meas tran heldp_4 find v(xadc.bpp9) at=$&float_4
let motion = abs(v(xadc.bpp9) - heldp_4)
meas tran movep_4 when motion=1m rise=1 from=$&float_4
meas tran heldn_4 find v(xadc.bpn9) at=$&float_4
let motion = abs(v(xadc.bpn9) - heldn_4)
meas tran moven_4 when motion=1m rise=1 from=$&float_4
let margins[6] = movep_4 - float_4
let margins[7] = moven_4 - float_4
meas tran float_5 when float=0 fall=6
meas tran heldp_5 find v(xadc.bpp9) at=$&float_5
let motion = abs(v(xadc.bpp9) - heldp_5)
meas tran movep_5 when motion=1m rise=1 from=$&float_5
meas tran heldn_5 find v(xadc.bpn9) at=$&float_5
let motion = abs(v(xadc.bpn9) - heldn_5)
meas tran moven_5 when motion=1m rise=1 from=$&float_5
let margins[8] = movep_5 - float_5
let margins[9] = moven_5 - float_5
meas tran float_6 when float=0 fall=7
meas tran heldp_6 find v(xadc.bpp9) at=$&float_6
let motion = abs(v(xadc.bpp9) - heldp_6)
meas tran movep_6 when motion=1m rise=1 from=$&float_6
meas tran heldn_6 find v(xadc.bpn9) at=$&float_6
let motion = abs(v(xadc.bpn9) - heldn_6)
meas tran moven_6 when motion=1m rise=1 from=$&float_6
let margins[10] = movep_6 - float_6
let margins[11] = moven_6 - float_6
meas tran float_7 when float=0 fall=8
meas tran heldp_7 find v(xadc.bpp9) at=$&float_7
let motion = abs(v(xadc.bpp9) - heldp_7)
meas tran movep_7 when motion=1m rise=1 from=$&float_7
meas tran heldn_7 find v(xadc.bpn9) at=$&float_7
let motion = abs(v(xadc.bpn9) - heldn_7)
meas tran moven_7 when motion=1m rise=1 from=$&float_7
let margins[12] = movep_7 - float_7
let margins[13] = moven_7 - float_7
let float_margin_ps = vecmin(margins) * 1e12
print float_margin_ps
.endc
.end

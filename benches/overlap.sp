JURIS overlap of the bottom-plate switch pairs against edge time

* SUPPLY AND REFERENCES
* The P array has a reference feed of its own, so that its VREFP current is the MSB switch's alone.
* Every run powers up from zero, because the operating point of the whole converter does not
* converge at reltol 1e-4.
vdd vdd 0 pwl(0 0 10n {vdd})
vrefp vrefp_source 0 pwl(0 0 10n {vref})
rrefp vrefp_source vrefp 10
vrefpp vrefpp_source 0 pwl(0 0 10n {vref})
rrefpp vrefpp_source vrefpp 10
vrefn vrefn_source 0 0
rrefn vrefn_source vrefn 10
vcm vcm_source 0 pwl(0 0 10n {vcm})
rcm vcm_source vcm 10

* INPUTS AT MID-SCALE
vvinp vinp_source 0 pwl(0 0 10n {vcm})
rvinp vinp_source vinp 100
vvinn vinn_source 0 pwl(0 0 10n {vcm})
rvinn vinn_source vinn 100

* PHASES
* edge = 0 takes PS and PSB from juris_phase. Otherwise bench ramps of that length replace them,
* starting 300 ps after SAMPLE falls, so that the top plates still float first.
.param edge=0
vsample sample_source 0 pwl(0 0 32n 0 32.1n {vdd} 63n {vdd} 63.1n 0)
rsample sample_source sample 300
xphase sample pt ptb ps_driver psb_driver vdd 0 juris_phase
vps_bench ps_bench 0 pwl(0 0 32n 0 32.1n {vdd} 63.4n {vdd} {63.4n + max(edge, 1p)} 0)
vpsb_bench psb_bench 0 pwl(0 0 10n {vdd} 32n {vdd} 32.1n 0 63.4n 0 {63.4n + max(edge, 1p)} {vdd})
rps_driver ps_driver ps {edge > 0 ? 1e12 : 1m}
rpsb_driver psb_driver psb {edge > 0 ? 1e12 : 1m}
rps_bench ps_bench ps {edge > 0 ? 1m : 1e12}
rpsb_bench psb_bench psb {edge > 0 ? 1m : 1e12}

* FIRST CODE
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
vcmpclk cmpclk 0 0
cload_outp outp 0 5f
cload_outn outn 0 5f

* BLOCKS
* Each P bottom plate reaches its array through an ammeter, which gives the input switch current.
xfront vinp vinn bpf10 bpf9 bpf8 bpf7 bpf6 bpf5 bpf4 bpf3 bpf2 bpf1 bpf0
+ bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 topp topn vcm pt ptb ps psb vdd 0 juris_frontend
vsense10 bpf10 bpp10 0
vsense9 bpf9 bpp9 0
vsense8 bpf8 bpp8 0
vsense7 bpf7 bpp7 0
vsense6 bpf6 bpp6 0
vsense5 bpf5 bpp5 0
vsense4 bpf4 bpp4 0
vsense3 bpf3 bpp3 0
vsense2 bpf2 bpp2 0
vsense1 bpf1 bpp1 0
vsense0 bpf0 bpp0 0
xdacp topp bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ 0 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 ps psb vrefpp vrefn vdd 0 juris_dac
xdacn topn bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ vdd dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 ps psb vrefp vrefn vdd 0 juris_dac
xcmp topp topn cmpclk trim4 trim3 trim2 trim1 trim0 outp outn rdy vdd 0 juris_comparator
cw_topp topp 0 8f
cw_topn topn 0 8f

.control
save v(vinp) v(vrefpp) v(bpp9) i(vsense9) i(vrefpp) i(vsense10) i(vsense9) i(vsense8) i(vsense7) i(vsense6) i(vsense5) i(vsense4) i(vsense3) i(vsense2) i(vsense1) i(vsense0)
let edges = ( 0 20p 100p 500p 2n )
let qv = vector(5)
let index = 0
foreach edge 0 20p 100p 500p 2n
  alterparam edge = $edge
  reset
  tran 0.2n 72n uic

  * CONDUCTANCES OF THE MSB PAIR
  * A side with under 5 mV across it is taken as fully on, so the series value is the other side's.
  let across_input = v(vinp) - v(bpp9)
  let across_reference = v(vrefpp) - v(bpp9)
  let closed_input = abs(across_input) lt 5m
  let closed_reference = abs(across_reference) lt 5m
  let g_input = closed_input + (1 - closed_input) * abs(i(vsense9) / (across_input + closed_input))
  let g_reference = closed_reference + (1 - closed_reference) * abs(i(vrefpp) / (across_reference + closed_reference))
  let g_pair = g_input * g_reference / (g_input + g_reference)
  meas tran qv_pair integ g_pair from=62.9n to=71.9n
  let qv[index] = qv_pair * 1e15
  let index = index + 1
end

* CHARGES AT THE DRIVER'S OWN EDGE
* tran1 is the run with juris_phase's edges. Charge drawn from the input is summed over the P
* switches; the MSB pair is the only path from VREFPP to the input.
setplot tran1
let input_current = i(vsense10) + i(vsense9) + i(vsense8) + i(vsense7) + i(vsense6) + i(vsense5) + i(vsense4) + i(vsense3) + i(vsense2) + i(vsense1) + i(vsense0)
meas tran input_charge integ input_current from=62.9n to=71.9n
meas tran msb_charge integ i(vsense9) from=62.9n to=71.9n
let qv_ff = qv[0]
let qv_20p_ff = qv[1]
let qv_100p_ff = qv[2]
let qv_500p_ff = qv[3]
let qv_2n_ff = qv[4]
let input_charge_fc = input_charge * 1e15
let reference_charge_fc = -msb_charge * 1e15
print qv_ff qv_20p_ff qv_100p_ff qv_500p_ff qv_2n_ff input_charge_fc reference_charge_fc
.endc
.end

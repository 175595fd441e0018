JURIS overlap of the bottom-plate switch pairs against edge time

* Every data input is high, so each bottom plate leaves the input for VREFP when sampling ends.
* With the inputs at VREFP - across, the overlap of each pair passes charge from VREFP into the
* input. The same run with the inputs at VREFP carries only the switches' own injection, so the
* difference of the two, divided by across, is the integrated conductance of the pairs (Qv).

* SUPPLY AND REFERENCES
* Every run powers up from zero, because the operating point of the whole converter does not
* converge at reltol 1e-4.
vdd vdd 0 pwl(0 0 10n {vdd})
vrefp vrefp_source 0 pwl(0 0 10n {vref})
rrefp vrefp_source vrefp 10
vrefn vrefn_source 0 0
rrefn vrefn_source vrefn 10
vcm vcm_source 0 pwl(0 0 10n {vcm})
rcm vcm_source vcm 10

* INPUTS
.param across=0.45
vvinp vinp_source 0 pwl(0 0 10n {vref - across})
rvinp vinp_source vinp 100
vvinn vinn_source 0 pwl(0 0 10n {vref - across})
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

* DATA AND COMPARATOR
vhigh high 0 pwl(0 0 10n {vdd})
vtrim4 trim4 0 pwl(0 0 10n {vdd})
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vcmpclk cmpclk 0 0
cload_outp outp 0 5f
cload_outn outn 0 5f

* BLOCKS
* Each P bottom plate reaches its array through an ammeter, which carries its input switch current.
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
+ high high high high high high high high high high high ps psb vrefp vrefn vdd 0 juris_dac
xdacn topn bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ high high high high high high high high high high high ps psb vrefp vrefn vdd 0 juris_dac
xcmp topp topn cmpclk trim4 trim3 trim2 trim1 trim0 outp outn rdy vdd 0 juris_comparator
cw_topp topp 0 8f
cw_topn topn 0 8f

.control
save i(vsense10) i(vsense9) i(vsense8) i(vsense7) i(vsense6) i(vsense5) i(vsense4) i(vsense3) i(vsense2) i(vsense1) i(vsense0)
let charges = vector(10)
let run = 0
foreach edge 0 20p 100p 500p 2n
  foreach level 0.45 0
    alterparam edge = $edge
    alterparam across = $level
    reset
    tran 0.2n 72n uic
    let input_current = i(vsense10) + i(vsense9) + i(vsense8) + i(vsense7) + i(vsense6) + i(vsense5) + i(vsense4) + i(vsense3) + i(vsense2) + i(vsense1) + i(vsense0)
    meas tran charge integ input_current from=62.9n to=71.9n
    let charges[run] = charge
    let run = run + 1
  end
end

* FIGURES
* The first pair of runs has juris_phase's own edges. Charge drawn from the input is positive.
* Whatever the overlap takes from VREFP leaves through the input switches, so the reference's
* overlap charge is the input's with the other sign.
let qv_ff = (charges[1] - charges[0]) / 0.45 * 1e15
let qv_20p_ff = (charges[3] - charges[2]) / 0.45 * 1e15
let qv_100p_ff = (charges[5] - charges[4]) / 0.45 * 1e15
let qv_500p_ff = (charges[7] - charges[6]) / 0.45 * 1e15
let qv_2n_ff = (charges[9] - charges[8]) / 0.45 * 1e15
let input_charge_fc = (charges[0] - charges[1]) * 1e15
let reference_charge_fc = -input_charge_fc
print qv_ff qv_20p_ff qv_100p_ff qv_500p_ff qv_2n_ff input_charge_fc reference_charge_fc
.endc
.end

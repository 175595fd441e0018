juris_comparator input-referred noise, an estimate from .noise

* ngspice has no periodic noise analysis, so this figure is an estimate. The preamplifier is
* held at a DC point of its integration (outputs forced to 0.3 V, latch outputs forced high)
* and its input-referred spectrum is weighted by the sinc^2 window of an integrator whose
* length is the fire-to-latch time of a second, free-running comparator. The latch's own noise,
* divided by the preamplifier gain, is not included.

* SUPPLY AND INPUTS
vsupply vdd 0 {vdd}
vinp inp 0 dc {vcm} ac 1
vinn inn 0 {vcm}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* PREAMPLIFIER HELD MID-INTEGRATION
vclockdc clockhi 0 {vdd}
xheld inp inn clockhi trim4 trim3 trim2 trim1 trim0 outph outnh rdyh vdd 0 juris_comparator
vhold hold 0 0.3
vsensep hold xheld.intp 0
vsensen hold xheld.intn 0
vlatchp vdd xheld.latp 0
vlatchn vdd xheld.latn 0
hsensep sensemid 0 vsensep 1
hsensen sense sensemid vsensen -1

* FREE-RUNNING COPY FOR THE INTEGRATION TIME
vclock clocksrc 0 pulse(0 {vdd} 1n 100p 100p 7.7125n 15.625n)
rclock clocksrc clkc 50
vinpf inpf 0 {vcm+0.44m}
vinnf innf 0 {vcm-0.44m}
rinpf inpf inpr 100
rinnf innf innr 100
xarrayp inpr 0 cap_cmim w=49.7u l=49.7u
xarrayn innr 0 cap_cmim w=49.7u l=49.7u
xfree inpr innr clkc trim4 trim3 trim2 trim1 trim0 outp outn rdy vdd 0 juris_comparator
cloadp outp 0 15f
cloadn outn 0 15f
cloadr rdy 0 15f

.option method=gear reltol=1e-4
.csparam supply_v={vdd}

.control
* PAIR CURRENT
* The estimate divides by the pair's gain, so it stands only where each side of the pair
* carries at least 1 uA at the held point.
op
let pair_ua = 1e6*min(abs(i(vsensep)), abs(i(vsensen)))
set pair_ua = "$&pair_ua"
destroy

noise v(sense) vinp dec 40 1k 100g
save v(clkc) v(xfree.midp)
tran 10p 5n
let halfvdd = supply_v/2
set vhalf = "$&halfvdd"
meas tran window trig v(clkc) val=$vhalf rise=1 targ v(xfree.midp) val=$vhalf fall=1
let window_ns = 1e9*window
set window = "$&window"
set window_ns = "$&window_ns"

setplot noise1
let f = frequency
let x = pi*f*$window
let weighted = inoise_spectrum^2 * (sin(x)/x)^2
let variance = integ(weighted)
let noise_uvrms = 1e6*sqrt(variance[length(variance)-1])
echo "window_ns = $window_ns"
echo "pair_ua = $pair_ua"
if $pair_ua ge 1
  echo "noise_uvrms = $&noise_uvrms"
else
  echo "the pair carries $pair_ua uA at the held point, under 1 uA"
end
.endc

.end

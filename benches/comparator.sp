juris_comparator decision time, kickback on floating inputs and supply current

* SUPPLY
* VDD ramps from zero so that the bias generator has to start by itself.
vsupply supply 0 pwl(0 0 1n 0 21n {vdd})
rsupply supply vdd 10

* CLOCK
* One conversion: fires in cycles 4 to 13, repeated every 250 ns after a 250 ns start-up.
vclock clocksrc 0 pwl(0 0
+ 62.5n 0 62.6n {vdd} 70.3125n {vdd} 70.4125n 0
+ 78.125n 0 78.225n {vdd} 85.9375n {vdd} 86.0375n 0
+ 93.75n 0 93.85n {vdd} 101.5625n {vdd} 101.6625n 0
+ 109.375n 0 109.475n {vdd} 117.1875n {vdd} 117.2875n 0
+ 125n 0 125.1n {vdd} 132.8125n {vdd} 132.9125n 0
+ 140.625n 0 140.725n {vdd} 148.4375n {vdd} 148.5375n 0
+ 156.25n 0 156.35n {vdd} 164.0625n {vdd} 164.1625n 0
+ 171.875n 0 171.975n {vdd} 179.6875n {vdd} 179.7875n 0
+ 187.5n 0 187.6n {vdd} 195.3125n {vdd} 195.4125n 0
+ 203.125n 0 203.225n {vdd} 210.9375n {vdd} 211.0375n 0
+ 250n 0) r=0 td=250n
rclock clocksrc clkc 50

* INPUT SAMPLING
* The top plates are sampled at vcm +- 6 mV and float from 54.7 ns to the end of each
* conversion. Conversions 1 to 3 take -12 mV, +12 mV and -12 mV, which clears the drawn
* cell's offset of about 7 mV at mid trim code. The decision time at 0.88 mV about the
* cell's own trip point is judged in signoff/juris_comparator.toml.
vsample sample 0 pwl(0 0 0.1n {vdd} 54.6875n {vdd} 54.7875n 0 250n 0) r=0 td=250n
vsampleb sampleb 0 pwl(0 {vdd} 0.1n 0 54.6875n 0 54.7875n {vdd} 250n {vdd}) r=0 td=250n
vinp inpsrc 0 pwl(0 {vcm-6m} 490n {vcm-6m} 491n {vcm+6m} 740n {vcm+6m} 741n {vcm-6m})
vinn innsrc 0 pwl(0 {vcm+6m} 490n {vcm+6m} 491n {vcm-6m} 740n {vcm-6m} 741n {vcm+6m})
rinp inpsrc inpsw 100
rinn innsrc innsw 100
xsnp inpsw sample inp 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xspp inpsw sampleb inp supply sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsnn innsw sample inn 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xspn innsw sampleb inn supply sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ARRAY LOAD
xarrayp inp 0 cap_cmim w=49.7u l=49.7u
xarrayn inn 0 cap_cmim w=49.7u l=49.7u
cw_inp inp 0 60f ; wire
cw_inn inn 0 60f ; wire

* TRIM AT MID CODE
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* DEVICE UNDER TEST
xdut inp inn clkc trim4 trim3 trim2 trim1 trim0 outp outn rdy vdd 0 juris_comparator

* LOGIC LOAD
cloadp outp 0 5f
cloadn outn 0 5f
cloadr rdy 0 5f
cw_outp outp 0 10f ; wire
cw_outn outn 0 10f ; wire
cw_rdy rdy 0 10f ; wire

.option method=gear reltol=1e-4
.csparam supply_v={vdd}

.control
save v(clkc) v(outp) v(outn) v(rdy) v(vdd) v(xdut.pbias) i(vsupply)
save v(xdut.latp) v(xdut.latn) v(xdut.midp) v(xdut.midn) v(xdut.intp) v(xdut.intn) v(xdut.latchs) v(xdut.clkd)
tran 20p 1000n uic

* BIAS START-UP
let biasvsg = v(vdd) - v(xdut.pbias)
meas tran vsg_settled find biasvsg at=245n
let vsg_90 = 0.9*vsg_settled
meas tran bias_90 when biasvsg=vsg_90 rise=1
let startup_ns = (bias_90 - 21n)*1e9

* DECISION TIME
let halfvdd = supply_v/2
set vhalf = "$&halfvdd"
meas tran tdec_p trig v(clkc) val=$vhalf rise=1 td=560n targ v(outp) val=$vhalf rise=1 td=560n
meas tran tdec_n trig v(clkc) val=$vhalf rise=1 td=810n targ v(outn) val=$vhalf rise=1 td=810n
let tdec_ns = 1e9*tdec_p
if tdec_n gt tdec_p
  let tdec_ns = 1e9*tdec_n
end

* DECISIONS READ AT EACH FALLING EDGE
let diff = v(outp) - v(outn)
let worst_p = supply_v
let worst_n = supply_v
let k = 4
while k < 14
  let tread = 500n + k*15.625n + 7.6n
  meas tran dp find diff at=$&tread
  let worst_p = min(worst_p, dp)
  let tread = 750n + k*15.625n + 7.6n
  meas tran dn find diff at=$&tread
  let worst_n = min(worst_n, -dn)
  let k = k + 1
end
let decisions_ok = (worst_p gt halfvdd) and (worst_n gt halfvdd)

* LATCH OXIDE
* One record a StrongARM gate net, against ground and the nodes its devices touch
let vox_max = 0
let vox = abs(v(xdut.latn))
foreach node xdut.latp xdut.midp vdd
  let stress = abs(v(xdut.latn) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
wrdata oxide_xdut.latn.txt vox
let vox_max = vox_max + (vecmax(vox) - vox_max) * (vecmax(vox) gt vox_max)
let vox = abs(v(xdut.latp))
foreach node xdut.latn xdut.midn vdd
  let stress = abs(v(xdut.latp) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
wrdata oxide_xdut.latp.txt vox
let vox_max = vox_max + (vecmax(vox) - vox_max) * (vecmax(vox) gt vox_max)
let vox = abs(v(xdut.intp))
foreach node xdut.midp xdut.latchs
  let stress = abs(v(xdut.intp) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
wrdata oxide_xdut.intp.txt vox
let vox_max = vox_max + (vecmax(vox) - vox_max) * (vecmax(vox) gt vox_max)
let vox = abs(v(xdut.intn))
foreach node xdut.midn xdut.latchs
  let stress = abs(v(xdut.intn) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
wrdata oxide_xdut.intn.txt vox
let vox_max = vox_max + (vecmax(vox) - vox_max) * (vecmax(vox) gt vox_max)
let vox = abs(v(xdut.clkd))
foreach node xdut.latchs xdut.latp xdut.latn vdd
  let stress = abs(v(xdut.clkd) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
wrdata oxide_xdut.clkd.txt vox
let vox_max = vox_max + (vecmax(vox) - vox_max) * (vecmax(vox) gt vox_max)

* SUPPLY CURRENT
* Over one conversion, and in the last 20 ns of the clock held low before the next
meas tran iconv avg i(vsupply) from=750n to=1000n
let idd_ua = -1e6*iconv
meas tran iidle avg i(vsupply) from=980n to=1000n
let idle_ua = -1e6*iidle

if vsg_settled gt 0.2
  echo "startup_ns = $&startup_ns"
else
  echo "the tail bias did not start"
end
echo "tdec_ns = $&tdec_ns"
echo "decisions_ok = $&decisions_ok"
echo "idd_ua = $&idd_ua"
echo "idle_ua = $&idle_ua"
.endc

.end

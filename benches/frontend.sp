frontend tracking, boost, oxide stress and float margin

* SUPPLIES AND REFERENCES
vfrontend vddfe 0 {vdd}
vphase vddph 0 {vdd}
vdac vddac 0 {vdd}
vcommon vcms 0 {vcm}
rcommon vcms VCM 10
vrefp vrefps 0 {vref}
rrefp vrefps VREFP 10
vrefn vrefns 0 0
rrefn vrefns VREFN 10

* INPUTS
* The P input is 0.9, 0 then 0.45 V in the three tracks, the N input its complement.
vinp vinps 0 pwl(0 0.9 150n 0.9 151n 0 400n 0 401n 0.45)
rinp vinps VINP 100
vinn vinns 0 pwl(0 0 150n 0 151n 0.9 400n 0.9 401n 0.45)
rinn vinns VINN 100

* SAMPLE
* Starts in hold so that the bootstrap capacitors are charged before the first track.
vsample samples 0 pulse(0 {vdd} 20n 100p 100p 54.6n 250n)
rsample samples SAMPLE 300

* CODES
* The run starts on code 0 with the top plates at VCM, as after a conversion of VINP = 0. Each conversion starts from 1000000000 and ends 100 ns later on the code
* of its input, so every track starts a full-scale step from the previous result.
vdp9 dp9s 0 pwl(0 0 30n 0 30.1n {vdd} 424.7n {vdd} 424.8n 0 530n 0 530.1n {vdd})
vdplow dplows 0 pwl(0 0 174.7n 0 174.8n {vdd} 280n {vdd} 280.1n 0)
vdn9 dn9s 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 424.7n 0 424.8n {vdd} 530n {vdd} 530.1n 0)
vdnlow dnlows 0 pwl(0 {vdd} 174.7n {vdd} 174.8n 0 280n 0 280.1n {vdd})
rdp9 dp9s DP9 300
rdp8 dplows DP8 300
rdp7 dplows DP7 300
rdp6 dplows DP6 300
rdp5 dplows DP5 300
rdp4 dplows DP4 300
rdp3 dplows DP3 300
rdp2 dplows DP2 300
rdp1 dplows DP1 300
rdp0 dplows DP0 300
rdp10 0 DP10 300 ; dummy tied low
rdn9 dn9s DN9 300
rdn8 dnlows DN8 300
rdn7 dnlows DN7 300
rdn6 dnlows DN6 300
rdn5 dnlows DN5 300
rdn4 dnlows DN4 300
rdn3 dnlows DN3 300
rdn2 dnlows DN2 300
rdn1 dnlows DN1 300
rdn0 dnlows DN0 300
rdn10 vddac DN10 300 ; dummy tied high
.ic v(TOPP)={vcm} v(TOPN)={vcm}

* BLOCKS
xphase SAMPLE PT PTB PS PSB vddph 0 juris_phase
xfrontend VINP VINN BPP10 SENSEP9 BPP8 BPP7 BPP6 BPP5 BPP4 BPP3 BPP2 BPP1 BPP0 BPN10 BPN9 BPN8 BPN7 BPN6 BPN5 BPN4 BPN3 BPN2 BPN1 BPN0 TOPP TOPN VCM PT PTB PS PSB vddfe 0 juris_frontend
vsensep9 SENSEP9 BPP9 0 ; MSB switch current
xdacp TOPP BPP10 BPP9 BPP8 BPP7 BPP6 BPP5 BPP4 BPP3 BPP2 BPP1 BPP0 DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 PS PSB VREFP VREFN vddac 0 juris_dac
xdacn TOPN BPN10 BPN9 BPN8 BPN7 BPN6 BPN5 BPN4 BPN3 BPN2 BPN1 BPN0 DN10 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 PS PSB VREFP VREFN vddac 0 juris_dac
cin_topp TOPP 0 10f ; comparator input
cin_topn TOPN 0 10f ; comparator input
cw_topp TOPP 0 8f ; wire
cw_topn TOPN 0 8f ; wire
cw_pt PT 0 5f ; wire
cw_ptb PTB 0 5f ; wire
cw_ps PS 0 20f ; wire
cw_psb PSB 0 20f ; wire

* TOP SWITCH THRESHOLD
* A diode-connected copy of the top switch at 100 nA per square gives VCM plus its threshold.
vthsupply vddth 0 {vdd}
vthsource vths 0 {vcm}
ithreshold vddth vth 18.46u
xthreshold vth vth vths 0 sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

* Plates are compared with their inputs at tens of microvolts, finer than the default reltol resolves.
.option reltol=1e-4

.control
save v(SAMPLE) v(vddph) v(PT) v(PTB) v(PS) v(PSB) v(vth) v(VINP) v(VINN) v(TOPP) v(TOPN) v(VCM) v(vddfe)
save v(BPP10) v(BPP9) v(BPP8) v(BPP7) v(BPP6) v(BPP5) v(BPP4) v(BPP3) v(BPP2) v(BPP1) v(BPP0) v(BPN10) v(BPN9) v(BPN8) v(BPN7) v(BPN6) v(BPN5) v(BPN4) v(BPN3) v(BPN2) v(BPN1) v(BPN0)
save v(xfrontend.gatep) v(xfrontend.caphip) v(xfrontend.caplop) v(xfrontend.kickp) v(xfrontend.cascp)
save v(xfrontend.gaten) v(xfrontend.caphin) v(xfrontend.caplon) v(xfrontend.kickn) v(xfrontend.cascn) v(xfrontend.psblate)
save i(vfrontend) i(vphase) i(vsensep9)
tran 20p 770n

* SAMPLING INSTANTS
let ptth = v(PT) - v(vth)
meas tran tsample2 when ptth=0 fall=2
meas tran tsample3 when ptth=0 fall=3

* TRACKING ERROR
* Taken where SAMPLE crosses half supply, before the phase edges disturb the plates.
let sampleth = v(SAMPLE) - 0.5 * v(vddph)
meas tran tend1 when sampleth=0 fall=1
meas tran tend2 when sampleth=0 fall=2
meas tran errp9up find v(BPP9) at=$&tend1
meas tran errp0up find v(BPP0) at=$&tend1
meas tran errn9dn find v(BPN9) at=$&tend1
meas tran errn0dn find v(BPN0) at=$&tend1
meas tran errp9dn find v(BPP9) at=$&tend2
meas tran errp0dn find v(BPP0) at=$&tend2
meas tran errn9up find v(BPN9) at=$&tend2
meas tran errn0up find v(BPN0) at=$&tend2
let errors = vector(8)
let errors[0] = abs(errp9up - 0.9)
let errors[1] = abs(errp0up - 0.9)
let errors[2] = abs(errn9dn)
let errors[3] = abs(errn0dn)
let errors[4] = abs(errp9dn)
let errors[5] = abs(errp0dn)
let errors[6] = abs(errn9up - 0.9)
let errors[7] = abs(errn0up - 0.9)
let track_err_mv = vecmax(errors) * 1e3

* BOOST
let boostp = v(xfrontend.gatep) - v(VINP)
let boostn = v(xfrontend.gaten) - v(VINN)
meas tran boostp9 find boostp at=$&tend1
meas tran boostp0 find boostp at=$&tend2
meas tran boostn9 find boostn at=$&tend2
meas tran boostn0 find boostn at=$&tend1
let boosts = vector(4)
let boosts[0] = boostp9
let boosts[1] = boostp0
let boosts[2] = boostn9
let boosts[3] = boostn0
let boost_v = vecmin(boosts)
let boost_max_v = vecmax(boosts)

* GATE OXIDE
* Every gate against every source, drain and well it meets, in the front end and the phase drivers,
* one record a gate net. Inverter gates are also taken against ground.
let vox_max_v = 0
let vox = 0 * v(vddfe)
foreach node VINP BPP10 BPP9 BPP8 BPP7 BPP6 BPP5 BPP4 BPP3 BPP2 BPP1 BPP0 xfrontend.caphip xfrontend.caplop xfrontend.kickp vddfe
  let stress = abs(v(xfrontend.gatep) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
wrdata oxide_xfrontend.gatep.txt vox
let vox_max_v = vox_max_v + (vecmax(vox) - vox_max_v) * (vecmax(vox) gt vox_max_v)
let vox = 0 * v(vddfe)
foreach node xfrontend.caphip xfrontend.gatep xfrontend.cascp xfrontend.caplop
  let stress = abs(v(xfrontend.kickp) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
wrdata oxide_xfrontend.kickp.txt vox
let vox_max_v = vox_max_v + (vecmax(vox) - vox_max_v) * (vecmax(vox) gt vox_max_v)
let vox = 0 * v(vddfe)
foreach node VINN BPN10 BPN9 BPN8 BPN7 BPN6 BPN5 BPN4 BPN3 BPN2 BPN1 BPN0 xfrontend.caphin xfrontend.caplon xfrontend.kickn vddfe
  let stress = abs(v(xfrontend.gaten) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
wrdata oxide_xfrontend.gaten.txt vox
let vox_max_v = vox_max_v + (vecmax(vox) - vox_max_v) * (vecmax(vox) gt vox_max_v)
let vox = 0 * v(vddfe)
foreach node xfrontend.caphin xfrontend.gaten xfrontend.cascn xfrontend.caplon
  let stress = abs(v(xfrontend.kickn) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
wrdata oxide_xfrontend.kickn.txt vox
let vox_max_v = vox_max_v + (vecmax(vox) - vox_max_v) * (vecmax(vox) gt vox_max_v)
let vox = 0 * v(vddfe)
foreach node xfrontend.gatep xfrontend.cascp xfrontend.gaten xfrontend.cascn
  let stress = abs(v(vddfe) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
wrdata oxide_vddfe.txt vox
let vox_max_v = vox_max_v + (vecmax(vox) - vox_max_v) * (vecmax(vox) gt vox_max_v)
let vox = 0 * v(vddfe)
foreach node xfrontend.caplop xfrontend.caplon
  let stress = abs(v(xfrontend.psblate) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
wrdata oxide_xfrontend.psblate.txt vox
let vox_max_v = vox_max_v + (vecmax(vox) - vox_max_v) * (vecmax(vox) gt vox_max_v)
let vox = abs(v(PS))
foreach node xfrontend.kickp xfrontend.caplop xfrontend.kickn xfrontend.caplon vddfe xfrontend.psblate
  let stress = abs(v(PS) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
wrdata oxide_PS.txt vox
let vox_max_v = vox_max_v + (vecmax(vox) - vox_max_v) * (vecmax(vox) gt vox_max_v)
let vox = abs(v(PSB))
foreach node xfrontend.caplop xfrontend.cascp xfrontend.caplon xfrontend.cascn PS vddph
  let stress = abs(v(PSB) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
wrdata oxide_PSB.txt vox
let vox_max_v = vox_max_v + (vecmax(vox) - vox_max_v) * (vecmax(vox) gt vox_max_v)
let vox = abs(v(PT))
foreach node TOPP TOPN VCM PSB vddph
  let stress = abs(v(PT) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
wrdata oxide_PT.txt vox
let vox_max_v = vox_max_v + (vecmax(vox) - vox_max_v) * (vecmax(vox) gt vox_max_v)
let vox = abs(v(SAMPLE))
foreach node PTB vddph
  let stress = abs(v(SAMPLE) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
wrdata oxide_SAMPLE.txt vox
let vox_max_v = vox_max_v + (vecmax(vox) - vox_max_v) * (vecmax(vox) gt vox_max_v)
let vox = abs(v(PTB))
foreach node PT vddph
  let stress = abs(v(PTB) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
wrdata oxide_PTB.txt vox
let vox_max_v = vox_max_v + (vecmax(vox) - vox_max_v) * (vecmax(vox) gt vox_max_v)

* MSB SWITCH RESISTANCE
* Taken where the switch has 5 mV across it late in each settling, so the gate is fully up.
let dropp = v(VINP) - v(BPP9)
meas tran tron09 when dropp=5m fall=1 from=20n
meas tran iron09 find i(vsensep9) at=$&tron09
meas tran tron0 when dropp=-5m rise=1 from=270n
meas tran iron0 find i(vsensep9) at=$&tron0
meas tran tron045 when dropp=5m fall=1 from=520n
meas tran iron045 find i(vsensep9) at=$&tron045
let ron_msb_0_ohm = -5m / iron0
let ron_msb_045_ohm = 5m / iron045
let ron_msb_09_ohm = 5m / iron09
let rons = vector(3)
let rons[0] = ron_msb_0_ohm
let rons[1] = ron_msb_045_ohm
let rons[2] = ron_msb_09_ohm
let ron_spread_pct = 100 * (vecmax(rons) - vecmin(rons)) / mean(rons)

* FLOAT MARGIN
* Time from the top switch gate crossing its threshold to 1 mV of motion on each MSB plate, at the edges
* where the plate leaves its input for a reference. The plates are still recovering from the feedthrough
* of the top switches at that crossing, and at some edges that recovery is the first millivolt, so the
* figure errs on the short side.
let margins = vector(4)
meas tran heldp2 find v(BPP9) at=$&tsample2
let motion = abs(v(BPP9) - heldp2)
meas tran movep2 when motion=1m rise=1 from=$&tsample2
let margins[0] = movep2 - tsample2
meas tran heldn2 find v(BPN9) at=$&tsample2
let motion = abs(v(BPN9) - heldn2)
meas tran moven2 when motion=1m rise=1 from=$&tsample2
let margins[1] = moven2 - tsample2
meas tran heldp3 find v(BPP9) at=$&tsample3
let motion = abs(v(BPP9) - heldp3)
meas tran movep3 when motion=1m rise=1 from=$&tsample3
let margins[2] = movep3 - tsample3
meas tran heldn3 find v(BPN9) at=$&tsample3
let motion = abs(v(BPN9) - heldn3)
meas tran moven3 when motion=1m rise=1 from=$&tsample3
let margins[3] = moven3 - tsample3
let float_margin_ps = vecmin(margins) * 1e12

* SUPPLY CURRENT
* Two whole conversions, each with its track and hold.
meas tran ifrontend avg i(vfrontend) from=270n to=770n
meas tran iphase avg i(vphase) from=270n to=770n
let idd_frontend_ua = -ifrontend * 1e6
let idd_phase_ua = -iphase * 1e6

print track_err_mv boost_v boost_max_v vox_max_v
print ron_msb_0_ohm ron_msb_045_ohm ron_msb_09_ohm ron_spread_pct
print float_margin_ps idd_frontend_ua idd_phase_ua
.endc
.end

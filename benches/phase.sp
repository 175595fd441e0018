phase driver delays into the front end and the bit-cell gates

* SUPPLIES
vphase vddph 0 {vdd}
vfrontend vddfe 0 {vdd}
vcommon vcms 0 {vcm}
rcommon vcms VCM 10
vinp vinps 0 0.45
rinp vinps VINP 100
vinn vinns 0 0.45
rinn vinns VINN 100

* SAMPLE
vsample samples 0 pulse(0 {vdd} 20n 100p 100p 54.6n 250n)
rsample samples SAMPLE 300

* BLOCKS
xphase SAMPLE PT PTB PS PSB vddph 0 juris_phase
xfrontend VINP VINN BPP10 BPP9 BPP8 BPP7 BPP6 BPP5 BPP4 BPP3 BPP2 BPP1 BPP0 BPN10 BPN9 BPN8 BPN7 BPN6 BPN5 BPN4 BPN3 BPN2 BPN1 BPN0 TOPP TOPN VCM PT PTB PS PSB vddfe 0 juris_frontend

* LOADS
* Each array is one cap_cmim per bit, and the 22 bit cells load each bottom-plate phase with 2 fF of gate.
xcp9 TOPP BPP9 cap_cmim w=33.941u l=33.941u
xcp8 TOPP BPP8 cap_cmim w=24u l=24u
xcp7 TOPP BPP7 cap_cmim w=16.971u l=16.971u
xcp6 TOPP BPP6 cap_cmim w=12u l=12u
xcp5 TOPP BPP5 cap_cmim w=8.485u l=8.485u
xcp4 TOPP BPP4 cap_cmim w=6u l=6u
xcp3 TOPP BPP3 cap_cmim w=4.243u l=4.243u
xcp2 TOPP BPP2 cap_cmim w=3u l=3u
xcp1 TOPP BPP1 cap_cmim w=2.121u l=2.121u
xcp0 TOPP BPP0 cap_cmim w=1.5u l=1.5u
xcp10 TOPP BPP10 cap_cmim w=1.5u l=1.5u
xcn9 TOPN BPN9 cap_cmim w=33.941u l=33.941u
xcn8 TOPN BPN8 cap_cmim w=24u l=24u
xcn7 TOPN BPN7 cap_cmim w=16.971u l=16.971u
xcn6 TOPN BPN6 cap_cmim w=12u l=12u
xcn5 TOPN BPN5 cap_cmim w=8.485u l=8.485u
xcn4 TOPN BPN4 cap_cmim w=6u l=6u
xcn3 TOPN BPN3 cap_cmim w=4.243u l=4.243u
xcn2 TOPN BPN2 cap_cmim w=3u l=3u
xcn1 TOPN BPN1 cap_cmim w=2.121u l=2.121u
xcn0 TOPN BPN0 cap_cmim w=1.5u l=1.5u
xcn10 TOPN BPN10 cap_cmim w=1.5u l=1.5u
cbit_ps PS 0 44f ; 22 bit-cell gates
cbit_psb PSB 0 44f ; 22 bit-cell gates
cw_ps PS 0 20f ; wire
cw_psb PSB 0 20f ; wire
cw_pt PT 0 5f ; wire
cw_ptb PTB 0 5f ; wire
cw_topp TOPP 0 18f ; wire and comparator
cw_topn TOPN 0 18f ; wire and comparator

.control
save v(SAMPLE) v(PTB) v(PT) v(PSB) v(PS) v(vddph) i(vphase)
tran 10p 270n

* DELAYS FROM SAMPLE
* Vectors named after nodes would replace them, so the half-supply crossings get their own names.
let half = 0.5 * v(vddph)
let sample_mid = v(SAMPLE) - half
let ptb_mid = v(PTB) - half
let pt_mid = v(PT) - half
let psb_mid = v(PSB) - half
let ps_mid = v(PS) - half
meas tran tsamplerise when sample_mid=0 rise=1
meas tran tsamplefall when sample_mid=0 fall=1
meas tran tptrise when pt_mid=0 rise=1
meas tran tpsbfall when psb_mid=0 fall=1
meas tran tpsrise when ps_mid=0 rise=1
meas tran tptbrise when ptb_mid=0 rise=1
meas tran tptfall when pt_mid=0 fall=1
meas tran tpsbrise when psb_mid=0 rise=1
meas tran tpsfall when ps_mid=0 fall=1
let pt_rise_ps = (tptrise - tsamplerise) * 1e12
let ps_rise_ps = (tpsrise - tsamplerise) * 1e12
let pt_fall_ps = (tptfall - tsamplefall) * 1e12
let ptb_rise_ps = (tptbrise - tsamplefall) * 1e12
let psb_rise_ps = (tpsbrise - tsamplefall) * 1e12
let ps_fall_ps = (tpsfall - tsamplefall) * 1e12
let pt_to_psb_ps = (tpsbrise - tptfall) * 1e12

* EDGE TIMES, 20 TO 80 PERCENT
let pt_high = v(PT) - 0.8 * v(vddph)
let pt_low = v(PT) - 0.2 * v(vddph)
let ps_high = v(PS) - 0.8 * v(vddph)
let ps_low = v(PS) - 0.2 * v(vddph)
meas tran tpt80 when pt_high=0 fall=1
meas tran tpt20 when pt_low=0 fall=1
meas tran tps80 when ps_high=0 fall=1
meas tran tps20 when ps_low=0 fall=1
let pt_edge_ps = (tpt20 - tpt80) * 1e12
let ps_edge_ps = (tps20 - tps80) * 1e12

* SUPPLY CURRENT OVER ONE CONVERSION
meas tran iphase avg i(vphase) from=20n to=270n
let idd_phase_ua = -iphase * 1e6

* GATE OXIDE OF THE INVERTERS
* One record a gate net, against ground, the supply and the stage's output
let vox_max = 0
let vox = abs(v(SAMPLE))
foreach node PTB vddph
  let stress = abs(v(SAMPLE) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
wrdata oxide_SAMPLE.txt vox
let vox_max = vox_max + (vecmax(vox) - vox_max) * (vecmax(vox) gt vox_max)
let vox = abs(v(PTB))
foreach node PT vddph
  let stress = abs(v(PTB) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
wrdata oxide_PTB.txt vox
let vox_max = vox_max + (vecmax(vox) - vox_max) * (vecmax(vox) gt vox_max)
let vox = abs(v(PT))
foreach node PSB vddph
  let stress = abs(v(PT) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
wrdata oxide_PT.txt vox
let vox_max = vox_max + (vecmax(vox) - vox_max) * (vecmax(vox) gt vox_max)
let vox = abs(v(PSB))
foreach node PS vddph
  let stress = abs(v(PSB) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
wrdata oxide_PSB.txt vox
let vox_max = vox_max + (vecmax(vox) - vox_max) * (vecmax(vox) gt vox_max)
let vox_phase_v = vox_max

print pt_rise_ps ps_rise_ps pt_fall_ps ptb_rise_ps psb_rise_ps ps_fall_ps pt_to_psb_ps
print pt_edge_ps ps_edge_ps idd_phase_ua vox_phase_v
.endc
.end

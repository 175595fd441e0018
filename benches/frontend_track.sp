juris_frontend tracking error after a full-scale step

* SUPPLY AND COMMON MODE
vsupply vdd 0 {vdd}
vcommon vcms 0 {vcm}
rcommon vcms VCM 10

* INPUTS
* Each track starts with a full-scale differential step, up in the first and down in the second.
vinp vinps 0 pwl(0 0 15.6n 0 15.7n 0.9 85.9n 0.9 86n 0)
rinp vinps VINP 100
vinn vinns 0 pwl(0 0.9 15.6n 0.9 15.7n 0 85.9n 0 86n 0.9)
rinn vinns VINN 100

* PHASES
* One hold of 15.6 ns charges the bootstrap capacitors, then two tracks of 54.7 ns. PS and PSB
* follow PT by two and one inverter delays, as juris_phase gives them.
vpt pts 0 pwl(0 0 15.6n 0 15.7n {vdd} 70.3n {vdd} 70.4n 0 85.9n 0 86n {vdd} 140.6n {vdd} 140.7n 0)
rpt pts PT 100
vptb ptbs 0 pwl(0 {vdd} 15.5n {vdd} 15.6n 0 70.2n 0 70.3n {vdd} 85.8n {vdd} 85.9n 0 140.5n 0 140.6n {vdd})
rptb ptbs PTB 100
vpsb psbs 0 pwl(0 {vdd} 15.8n {vdd} 15.9n 0 70.5n 0 70.6n {vdd} 86.1n {vdd} 86.2n 0 140.8n 0 140.9n {vdd})
rpsb psbs PSB 100
vps pss 0 pwl(0 0 15.9n 0 16n {vdd} 70.6n {vdd} 70.7n 0 86.2n 0 86.3n {vdd} 140.9n {vdd} 141n 0)
rps pss PS 100

* ARRAY LOADS
* Each bit is the unit cap_cmim with m set to its weight. The plates start on the opposite rail.
xfrontend VINP VINN BPP10 BPP9 BPP8 BPP7 BPP6 BPP5 BPP4 BPP3 BPP2 BPP1 BPP0
+ BPN10 BPN9 BPN8 BPN7 BPN6 BPN5 BPN4 BPN3 BPN2 BPN1 BPN0 TOPP TOPN VCM PT PTB PS PSB vdd 0 juris_frontend
xcp9 TOPP BPP9 cap_cmim w=1.5u l=1.5u m=512
xcp8 TOPP BPP8 cap_cmim w=1.5u l=1.5u m=256
xcp7 TOPP BPP7 cap_cmim w=1.5u l=1.5u m=128
xcp6 TOPP BPP6 cap_cmim w=1.5u l=1.5u m=64
xcp5 TOPP BPP5 cap_cmim w=1.5u l=1.5u m=32
xcp4 TOPP BPP4 cap_cmim w=1.5u l=1.5u m=16
xcp3 TOPP BPP3 cap_cmim w=1.5u l=1.5u m=8
xcp2 TOPP BPP2 cap_cmim w=1.5u l=1.5u m=4
xcp1 TOPP BPP1 cap_cmim w=1.5u l=1.5u m=2
xcp0 TOPP BPP0 cap_cmim w=1.5u l=1.5u
xcp10 TOPP BPP10 cap_cmim w=1.5u l=1.5u
xcn9 TOPN BPN9 cap_cmim w=1.5u l=1.5u m=512
xcn8 TOPN BPN8 cap_cmim w=1.5u l=1.5u m=256
xcn7 TOPN BPN7 cap_cmim w=1.5u l=1.5u m=128
xcn6 TOPN BPN6 cap_cmim w=1.5u l=1.5u m=64
xcn5 TOPN BPN5 cap_cmim w=1.5u l=1.5u m=32
xcn4 TOPN BPN4 cap_cmim w=1.5u l=1.5u m=16
xcn3 TOPN BPN3 cap_cmim w=1.5u l=1.5u m=8
xcn2 TOPN BPN2 cap_cmim w=1.5u l=1.5u m=4
xcn1 TOPN BPN1 cap_cmim w=1.5u l=1.5u m=2
xcn0 TOPN BPN0 cap_cmim w=1.5u l=1.5u
xcn10 TOPN BPN10 cap_cmim w=1.5u l=1.5u
cin_topp TOPP 0 10f ; comparator input
cin_topn TOPN 0 10f ; comparator input
.ic v(TOPP)={vcm} v(TOPN)={vcm}
+ v(BPP10)=0 v(BPP9)=0 v(BPP8)=0 v(BPP7)=0 v(BPP6)=0 v(BPP5)=0 v(BPP4)=0 v(BPP3)=0 v(BPP2)=0 v(BPP1)=0 v(BPP0)=0
+ v(BPN10)=0.9 v(BPN9)=0.9 v(BPN8)=0.9 v(BPN7)=0.9 v(BPN6)=0.9 v(BPN5)=0.9 v(BPN4)=0.9 v(BPN3)=0.9 v(BPN2)=0.9 v(BPN1)=0.9 v(BPN0)=0.9

.control
set num_threads=1
save v(vdd) v(VINP) v(VINN) v(TOPP) v(TOPN) v(VCM) v(PT) v(PS) v(PSB)
save v(BPP10) v(BPP9) v(BPP8) v(BPP7) v(BPP6) v(BPP5) v(BPP4) v(BPP3) v(BPP2) v(BPP1) v(BPP0)
save v(BPN10) v(BPN9) v(BPN8) v(BPN7) v(BPN6) v(BPN5) v(BPN4) v(BPN3) v(BPN2) v(BPN1) v(BPN0)
save v(xfrontend.gatep) v(xfrontend.caphip) v(xfrontend.caplop) v(xfrontend.kickp) v(xfrontend.cascp)
save v(xfrontend.gaten) v(xfrontend.caphin) v(xfrontend.caplon) v(xfrontend.kickn) v(xfrontend.cascn)
save v(xfrontend.psblate)
tran 10p 142n

* TRACKING ERROR
* Read as PT starts to fall, the last instant at which the plates still follow their inputs.
meas tran errp9up find v(BPP9) at=70.3n
meas tran errp0up find v(BPP0) at=70.3n
meas tran errn9dn find v(BPN9) at=70.3n
meas tran errn0dn find v(BPN0) at=70.3n
meas tran errp9dn find v(BPP9) at=140.6n
meas tran errp0dn find v(BPP0) at=140.6n
meas tran errn9up find v(BPN9) at=140.6n
meas tran errn0up find v(BPN0) at=140.6n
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

* GATE OXIDE
* Each gate of the bootstrap circuits, sampling switches and top switches against every node it faces.
let vox = 0 * v(vdd)
foreach node VINP BPP10 BPP9 BPP8 BPP7 BPP6 BPP5 BPP4 BPP3 BPP2 BPP1 BPP0 xfrontend.caphip xfrontend.caplop xfrontend.kickp vdd
  let stress = abs(v(xfrontend.gatep) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
foreach node VINN BPN10 BPN9 BPN8 BPN7 BPN6 BPN5 BPN4 BPN3 BPN2 BPN1 BPN0 xfrontend.caphin xfrontend.caplon xfrontend.kickn vdd
  let stress = abs(v(xfrontend.gaten) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
foreach node xfrontend.gatep xfrontend.caphip xfrontend.cascp xfrontend.caplop
  let stress = abs(v(xfrontend.kickp) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
foreach node xfrontend.gaten xfrontend.caphin xfrontend.cascn xfrontend.caplon
  let stress = abs(v(xfrontend.kickn) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
foreach node xfrontend.kickp xfrontend.caplop xfrontend.kickn xfrontend.caplon xfrontend.psblate vdd
  let stress = abs(v(PS) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
foreach node xfrontend.caplop xfrontend.cascp xfrontend.caplon xfrontend.cascn
  let stress = abs(v(PSB) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
  let stress = abs(v(xfrontend.psblate) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
foreach node xfrontend.gatep xfrontend.cascp xfrontend.gaten xfrontend.cascn
  let stress = abs(v(vdd) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
foreach node TOPP TOPN VCM
  let stress = abs(v(PT) - v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
foreach node PS PSB PT xfrontend.psblate
  let stress = abs(v($node))
  let vox = vox + (stress - vox) * (stress gt vox)
end
let vox_over_mv = (vecmax(vox) - vecmax(v(vdd))) * 1e3
* Time counts above VDD plus 1 mV, because several pairs rest at exactly VDD in hold.
let overflag = vox gt (v(vdd) + 1m)
meas tran vox_over_s integ overflag from=0 to=142n
let vox_over_ns = vox_over_s * 1e9

print track_err_mv vox_over_mv vox_over_ns
.endc
.end

juris_dac settling on MSB and carry steps, N and P sides
.param period=15.625n edge=100p tfirst=2n tsettle=7.8n
* The plates are judged at tens of microvolts, well inside the default reltol.
.option reltol=1e-4

* SUPPLIES AND REFERENCES
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 10
vrefp vrefp_src 0 {vref}
rrefp vrefp_src vrefp 10
vrefn vrefn_src 0 0
rrefn vrefn_src vrefn 10
vcm vcm 0 {vcm}

* PHASE, HELD IN CONVERSION
vps ps_src 0 0
rps ps_src ps 1k ; phase driver
vpsb psb_src 0 {vdd}
rpsb psb_src psb 1k ; phase driver

* N-SIDE CODE
* 0111111111, 1000000000, 0111111111, 0011111111, 0100000000, 0011111111
vdn9 dn9_src 0 pwl(0 0 {tfirst} 0 {tfirst+edge} {vdd}
+ {tfirst+period} {vdd} {tfirst+period+edge} 0)
vdn8 dn8_src 0 pwl(0 {vdd} {tfirst} {vdd} {tfirst+edge} 0
+ {tfirst+period} 0 {tfirst+period+edge} {vdd}
+ {tfirst+2*period} {vdd} {tfirst+2*period+edge} 0
+ {tfirst+3*period} 0 {tfirst+3*period+edge} {vdd}
+ {tfirst+4*period} {vdd} {tfirst+4*period+edge} 0)
vdnlow dnlow_src 0 pwl(0 {vdd} {tfirst} {vdd} {tfirst+edge} 0
+ {tfirst+period} 0 {tfirst+period+edge} {vdd}
+ {tfirst+3*period} {vdd} {tfirst+3*period+edge} 0
+ {tfirst+4*period} 0 {tfirst+4*period+edge} {vdd})

* P-SIDE CODE, THE COMPLEMENT
vdp9 dp9_src 0 pwl(0 {vdd} {tfirst} {vdd} {tfirst+edge} 0
+ {tfirst+period} 0 {tfirst+period+edge} {vdd})
vdp8 dp8_src 0 pwl(0 0 {tfirst} 0 {tfirst+edge} {vdd}
+ {tfirst+period} {vdd} {tfirst+period+edge} 0
+ {tfirst+2*period} 0 {tfirst+2*period+edge} {vdd}
+ {tfirst+3*period} {vdd} {tfirst+3*period+edge} 0
+ {tfirst+4*period} 0 {tfirst+4*period+edge} {vdd})
vdplow dplow_src 0 pwl(0 0 {tfirst} 0 {tfirst+edge} {vdd}
+ {tfirst+period} {vdd} {tfirst+period+edge} 0
+ {tfirst+3*period} 0 {tfirst+3*period+edge} {vdd}
+ {tfirst+4*period} {vdd} {tfirst+4*period+edge} 0)

* LOGIC OUTPUTS
rdn9 dn9_src dn9 300
rdn8 dn8_src dn8 300
rdn7 dnlow_src dn7 300
rdn6 dnlow_src dn6 300
rdn5 dnlow_src dn5 300
rdn4 dnlow_src dn4 300
rdn3 dnlow_src dn3 300
rdn2 dnlow_src dn2 300
rdn1 dnlow_src dn1 300
rdn0 dnlow_src dn0 300
rdn10 vdd dn10 300 ; dummy tied high
rdp9 dp9_src dp9 300
rdp8 dp8_src dp8 300
rdp7 dplow_src dp7 300
rdp6 dplow_src dp6 300
rdp5 dplow_src dp5 300
rdp4 dplow_src dp4 300
rdp3 dplow_src dp3 300
rdp2 dplow_src dp2 300
rdp1 dplow_src dp1 300
rdp0 dplow_src dp0 300
rdp10 0 dp10 300 ; dummy tied low

* ARRAYS
xn topn bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 ps psb vrefp vrefn vdd 0 juris_dac
xp topp bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 ps psb vrefp vrefn vdd 0 juris_dac

* FLOATING TOP PLATES
* The top plates keep only a leak to VCM, so the array moves as in a conversion.
rtopn topn vcm 1g
ccmpn topn 0 10f ; comparator input
cwn topn 0 10f ; wire to comparator
rtopp topp vcm 1g
ccmpp topp 0 10f ; comparator input
cwp topp 0 10f ; wire to comparator

* JUDGING WINDOWS
* Each window opens 7.8 ns after a D edge and closes at the next one, and its edges force time points.
vstrobe strobe 0 pulse(0 1 {tfirst+tsettle-1p} 1p 1p {period-tsettle-2p} {period})
rstrobe strobe 0 1meg

.control
set num_threads=1
save v(bpn0) v(bpn1) v(bpn2) v(bpn3) v(bpn4) v(bpn5) v(bpn6) v(bpn7) v(bpn8) v(bpn9) v(bpn10)
save v(bpp0) v(bpp1) v(bpp2) v(bpp3) v(bpp4) v(bpp5) v(bpp6) v(bpp7) v(bpp8) v(bpp9) v(bpp10)
save v(dn0) v(dn1) v(dn2) v(dn3) v(dn4) v(dn5) v(dn6) v(dn7) v(dn8) v(dn9) v(dn10)
save v(dp0) v(dp1) v(dp2) v(dp3) v(dp4) v(dp5) v(dp6) v(dp7) v(dp8) v(dp9) v(dp10)
save v(xn.xb0.gp) v(xn.xb1.gp) v(xn.xb2.gp) v(xn.xb3.gp) v(xn.xb4.gp) v(xn.xb5.gp)
save v(xn.xb6.gp) v(xn.xb7.gp) v(xn.xb8.gp) v(xn.xb9.gp) v(xn.xb10.gp)
save v(xn.xb0.gn) v(xn.xb1.gn) v(xn.xb2.gn) v(xn.xb3.gn) v(xn.xb4.gn) v(xn.xb5.gn)
save v(xn.xb6.gn) v(xn.xb7.gn) v(xn.xb8.gn) v(xn.xb9.gn) v(xn.xb10.gn)
save v(xp.xb0.gp) v(xp.xb1.gp) v(xp.xb2.gp) v(xp.xb3.gp) v(xp.xb4.gp) v(xp.xb5.gp)
save v(xp.xb6.gp) v(xp.xb7.gp) v(xp.xb8.gp) v(xp.xb9.gp) v(xp.xb10.gp)
save v(xp.xb0.gn) v(xp.xb1.gn) v(xp.xb2.gn) v(xp.xb3.gn) v(xp.xb4.gn) v(xp.xb5.gn)
save v(xp.xb6.gn) v(xp.xb7.gn) v(xp.xb8.gn) v(xp.xb9.gn) v(xp.xb10.gn)
save v(strobe) v(vdd_src) v(vdd) v(vrefp_src) v(vrefp) v(vrefn_src) v(vrefn)
tran 100p 250n

* WORST PLATE ERROR
* Every plate, the dummy included, is judged against the rail that its own D selects.
let supply = v(vdd_src)[0]
let reference = v(vrefp_src)[0]
let window = v(strobe) gt 0.5
foreach side n p
  let worst = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    let error = vecmax(window*abs(v(bp$side$bit) - reference*(v(d$side$bit) gt supply/2)))
    let worst = (error gt worst)*error + (error le worst)*worst
  end
  let worst_$side = worst*1024/reference
end

* SWITCH OXIDE
* One record a reference switch: its gate against its plate and its reference
let oxide = 0
foreach side n p
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    let vox = abs(v(x{$side}.xb{$bit}.gp) - v(bp$side$bit))
    let stress = abs(v(x{$side}.xb{$bit}.gp) - v(vrefp))
    let vox = vox + (stress - vox) * (stress gt vox)
    wrdata oxide_{$side}{$bit}_gp.txt vox
    let oxide = oxide + (vecmax(vox) - oxide) * (vecmax(vox) gt oxide)
    let vox = abs(v(x{$side}.xb{$bit}.gn) - v(bp$side$bit))
    let stress = abs(v(x{$side}.xb{$bit}.gn))
    let vox = vox + (stress - vox) * (stress gt vox)
    wrdata oxide_{$side}{$bit}_gn.txt vox
    let oxide = oxide + (vecmax(vox) - oxide) * (vecmax(vox) gt oxide)
  end
end

* AVERAGE CURRENTS OVER ONE CONVERSION PERIOD
let last = length(time) - 1
let supply_charge = integ((v(vdd_src) - v(vdd))/10)
let refp_charge = integ((v(vrefp_src) - v(vrefp))/10)
let refn_charge = integ((v(vrefn) - v(vrefn_src))/10)

* A run that stops early has no windows, so it prints no settling figure.
if time[last] ge 249.9n
  let settle_err_lsb = worst_n
  let settle_err_pside_lsb = worst_p
  let idd_ua = supply_charge[last]/time[last]*1e6
  let irefp_ua = refp_charge[last]/time[last]*1e6
  let irefn_ua = refn_charge[last]/time[last]*1e6
  let oxide_v = oxide
  print settle_err_lsb settle_err_pside_lsb oxide_v idd_ua irefp_ua irefn_ua
else
  echo ERROR: transient stopped early
end
.endc
.end

phase driver gap from PT fall to PSB rise under the converter's gate and wire loads

* SUPPLIES
vdd vdd 0 {vdd}
vcommon vcms 0 {vcm}
rcommon vcms vcm 10

* SAMPLE
* Driven from the logic through 300 ohm with 100 ps edges.
vsample samples 0 pulse(0 {vdd} 2n 100p 100p 8n 40n)
rsample samples SAMPLE 300

* DRIVER
xphase SAMPLE PT PTB PS PSB vdd 0 juris_phase

* PT LOAD
* The two top switches of juris_frontend, with both ends held at VCM.
xtopp vcm PT vcm 0 sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xtopn vcm PT vcm 0 sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xwire_pt PT 0 cap_cmim w=1.77u l=1.77u ; 5 fF
xwire_ptb PTB 0 cap_cmim w=1.77u l=1.77u ; 5 fF

* PS LOAD
* Gates summed over both arrays and both bootstrap circuits, each tied to its own rail:
* 22 NOR inputs (6.68 um PMOS, 5.05 um NMOS), the kick and reset pairs, and the PSBLATE inverters.
xps_nor_p vdd PS vdd vdd sg13_lv_pmos w=6.68u l=0.13u as=2.27p ad=2.27p ps=14.04u pd=14.04u
xps_nor_n 0 PS 0 0 sg13_lv_nmos w=5.05u l=0.13u as=1.717p ad=1.717p ps=10.78u pd=10.78u
xps_reset vdd PS vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xps_kick 0 PS 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xps_late_p vdd PS vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xps_late_n 0 PS 0 0 sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwire_ps PS 0 cap_cmim w=3.6u l=3.6u ; 20 fF

* PSB LOAD
* 22 NAND inputs (9.6 um of each type), and the ground and discharge switches of both bootstraps.
xpsb_nand_p vdd PSB vdd vdd sg13_lv_pmos w=9.6u l=0.13u as=3.264p ad=3.264p ps=19.88u pd=19.88u
xpsb_nand_n 0 PSB 0 0 sg13_lv_nmos w=9.6u l=0.13u as=3.264p ad=3.264p ps=19.88u pd=19.88u
xpsb_ground 0 PSB 0 0 sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpsb_discharge 0 PSB 0 0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xwire_psb PSB 0 cap_cmim w=3.6u l=3.6u ; 20 fF

.control
set num_threads=1
save v(SAMPLE) v(PT) v(PTB) v(PS) v(PSB) v(vdd)
tran 2p 20n

* GAP AT THE FALLING SAMPLE EDGE
let half = 0.5 * v(vdd)
let sample_mid = v(SAMPLE) - half
let pt_mid = v(PT) - half
let psb_mid = v(PSB) - half
meas tran tsamplefall when sample_mid=0 fall=1
meas tran tptfall when pt_mid=0 fall=1
meas tran tpsbrise when psb_mid=0 rise=1
let pt_to_psb_ps = (tpsbrise - tptfall) * 1e12
let pt_fall_ps = (tptfall - tsamplefall) * 1e12

* OVERSHOOT ABOVE VDD
* Peak over the supply and time spent above it, after each SAMPLE edge.
let pt_over = v(PT) - v(vdd)
let ptb_over = v(PTB) - v(vdd)
let ps_over = v(PS) - v(vdd)
let psb_over = v(PSB) - v(vdd)
let pt_above = pt_over gt 0
let ptb_above = ptb_over gt 0
let ps_above = ps_over gt 0
let psb_above = psb_over gt 0

meas tran pt_peak_rise max pt_over from=1n to=10n
meas tran pt_time_rise integ pt_above from=1n to=10n
meas tran ptb_peak_rise max ptb_over from=1n to=10n
meas tran ptb_time_rise integ ptb_above from=1n to=10n
meas tran ps_peak_rise max ps_over from=1n to=10n
meas tran ps_time_rise integ ps_above from=1n to=10n
meas tran psb_peak_rise max psb_over from=1n to=10n
meas tran psb_time_rise integ psb_above from=1n to=10n
let pt_over_rise_mv = pt_peak_rise * 1e3
let pt_above_rise_ps = pt_time_rise * 1e12
let ptb_over_rise_mv = ptb_peak_rise * 1e3
let ptb_above_rise_ps = ptb_time_rise * 1e12
let ps_over_rise_mv = ps_peak_rise * 1e3
let ps_above_rise_ps = ps_time_rise * 1e12
let psb_over_rise_mv = psb_peak_rise * 1e3
let psb_above_rise_ps = psb_time_rise * 1e12

meas tran pt_peak_fall max pt_over from=10n to=20n
meas tran pt_time_fall integ pt_above from=10n to=20n
meas tran ptb_peak_fall max ptb_over from=10n to=20n
meas tran ptb_time_fall integ ptb_above from=10n to=20n
meas tran ps_peak_fall max ps_over from=10n to=20n
meas tran ps_time_fall integ ps_above from=10n to=20n
meas tran psb_peak_fall max psb_over from=10n to=20n
meas tran psb_time_fall integ psb_above from=10n to=20n
let pt_over_fall_mv = pt_peak_fall * 1e3
let pt_above_fall_ps = pt_time_fall * 1e12
let ptb_over_fall_mv = ptb_peak_fall * 1e3
let ptb_above_fall_ps = ptb_time_fall * 1e12
let ps_over_fall_mv = ps_peak_fall * 1e3
let ps_above_fall_ps = ps_time_fall * 1e12
let psb_over_fall_mv = psb_peak_fall * 1e3
let psb_above_fall_ps = psb_time_fall * 1e12

print pt_to_psb_ps pt_fall_ps
print pt_over_rise_mv pt_above_rise_ps ptb_over_rise_mv ptb_above_rise_ps
print ps_over_rise_mv ps_above_rise_ps psb_over_rise_mv psb_above_rise_ps
print pt_over_fall_mv pt_above_fall_ps ptb_over_fall_mv ptb_above_fall_ps
print ps_over_fall_mv ps_above_fall_ps psb_over_fall_mv psb_above_fall_ps
.endc
.end

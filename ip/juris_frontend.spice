.subckt juris_frontend VINP VINN BPP10 BPP9 BPP8 BPP7 BPP6 BPP5 BPP4 BPP3 BPP2 BPP1 BPP0
+ BPN10 BPN9 BPN8 BPN7 BPN6 BPN5 BPN4 BPN3 BPN2 BPN1 BPN0 TOPP TOPN VCM PT PTB PS PSB VDD VSS

* SAMPLING SWITCHES, P SIDE
* Every bit has the time constant of the MSB (184 ohm with 1.84 pF at tt). Bits 4 to 0 are at
* minimum width and take a longer channel instead.
xsamplep9 BPP9 GATEP VINP VSS sg13_lv_nmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u ; 512 units
xsamplep8 BPP8 GATEP VINP VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u ; 256 units
xsamplep7 BPP7 GATEP VINP VSS sg13_lv_nmos w=1.28u l=0.13u as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; 128 units
xsamplep6 BPP6 GATEP VINP VSS sg13_lv_nmos w=0.69u l=0.13u as=0.2346p ad=0.2346p ps=2.06u pd=2.06u ; 64 units
xsamplep5 BPP5 GATEP VINP VSS sg13_lv_nmos w=0.36u l=0.13u as=0.1224p ad=0.1224p ps=1.4u pd=1.4u ; 32 units
xsamplep4 BPP4 GATEP VINP VSS sg13_lv_nmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 16 units
xsamplep3 BPP3 GATEP VINP VSS sg13_lv_nmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 8 units
xsamplep2 BPP2 GATEP VINP VSS sg13_lv_nmos w=0.15u l=0.93u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 4 units
xsamplep1 BPP1 GATEP VINP VSS sg13_lv_nmos w=0.15u l=1.91u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 2 units
xsamplep0 BPP0 GATEP VINP VSS sg13_lv_nmos w=0.15u l=3.87u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 1 unit
xsamplep10 BPP10 GATEP VINP VSS sg13_lv_nmos w=0.15u l=3.87u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; dummy unit

* BOOTSTRAP, P SIDE
xcapp CAPHIP CAPLOP cap_cmim w=18u l=18u ; eight times the gate load
xchargep CAPHIP GATEP VDD CAPHIP sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; recharge in hold
xgroundp CAPLOP PSB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; slower than gate pull-down
xholdlowp CAPLOP PSBLATE VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sinks the kick current
xinputp CAPLOP GATEP VINP VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; low plate to input
xboostp GATEP KICKP CAPHIP CAPHIP sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; limits kick current
xkickp KICKP PS CAPLOP VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; starts the boost
xresetp KICKP PS VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; boost off in hold
xfollowp KICKP GATEP CAPLOP VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; kick to input above 0.6 V
xcascodep GATEP VDD CASCP VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; oxide protection
xdischargep CASCP PSB VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; gate off at hold
xholdgatep CASCP KICKP CAPLOP VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate held until kick

* SAMPLING SWITCHES, N SIDE
xsamplen9 BPN9 GATEN VINN VSS sg13_lv_nmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u ; 512 units
xsamplen8 BPN8 GATEN VINN VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u ; 256 units
xsamplen7 BPN7 GATEN VINN VSS sg13_lv_nmos w=1.28u l=0.13u as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; 128 units
xsamplen6 BPN6 GATEN VINN VSS sg13_lv_nmos w=0.69u l=0.13u as=0.2346p ad=0.2346p ps=2.06u pd=2.06u ; 64 units
xsamplen5 BPN5 GATEN VINN VSS sg13_lv_nmos w=0.36u l=0.13u as=0.1224p ad=0.1224p ps=1.4u pd=1.4u ; 32 units
xsamplen4 BPN4 GATEN VINN VSS sg13_lv_nmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 16 units
xsamplen3 BPN3 GATEN VINN VSS sg13_lv_nmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 8 units
xsamplen2 BPN2 GATEN VINN VSS sg13_lv_nmos w=0.15u l=0.93u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 4 units
xsamplen1 BPN1 GATEN VINN VSS sg13_lv_nmos w=0.15u l=1.91u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 2 units
xsamplen0 BPN0 GATEN VINN VSS sg13_lv_nmos w=0.15u l=3.87u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 1 unit
xsamplen10 BPN10 GATEN VINN VSS sg13_lv_nmos w=0.15u l=3.87u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; dummy unit

* BOOTSTRAP, N SIDE
xcapn CAPHIN CAPLON cap_cmim w=18u l=18u ; eight times the gate load
xchargen CAPHIN GATEN VDD CAPHIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; recharge in hold
xgroundn CAPLON PSB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; slower than gate pull-down
xholdlown CAPLON PSBLATE VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sinks the kick current
xinputn CAPLON GATEN VINN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; low plate to input
xboostn GATEN KICKN CAPHIN CAPHIN sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; limits kick current
xkickn KICKN PS CAPLON VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; starts the boost
xresetn KICKN PS VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; boost off in hold
xfollown KICKN GATEN CAPLON VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; kick to input above 0.6 V
xcascoden GATEN VDD CASCN VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; oxide protection
xdischargen CASCN PSB VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; gate off at hold
xholdgaten CASCN KICKN CAPLON VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate held until kick

* LOW-PLATE RELEASE
* PSBLATE follows PS inverted and falls slowly, so each low plate stays grounded while its gate
* charges and only then rises to the input. A floating low plate is dragged below ground by the kick.
xlaten PSBLATE PS VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; slow fall
xlatep PSBLATE PS VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; fast rise

* TOP-PLATE SWITCHES
* NMOS only, since a PMOS conducts almost nothing at VCM, so PTB has no load in this block.
xtopp TOPP PT VCM VSS sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u ; about 800 ohm at slow
xtopn TOPN PT VCM VSS sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u ; about 800 ohm at slow
.ends

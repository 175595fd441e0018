.subckt juris_phase SAMPLE PT PTB PS PSB VDD VSS

* TOP-PLATE PHASES
xnptb PTB SAMPLE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; light input load
xpptb PTB SAMPLE VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; light input load
* The PT pull-down is long and narrow on purpose. A PT fall near 300 ps keeps the feedthrough of the
* 24 um top switches off the plates and widens the gap to PSB at the fast corner.
* The pull-up is short and wide instead. While the top plates recover from the kick at the start of
* tracking, the channels of the top switches push charge into PT, and only a low pull-up resistance
* keeps PT within a millivolt of VDD at slow.
xnpt PT PTB VSS VSS sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; slow PT fall
xppt PT PTB VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u ; holds PT at VDD

* BOTTOM-PLATE PHASES
xnpsb PSB PT VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 22 bit cells, bootstrap
xppsb PSB PT VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 22 bit cells, bootstrap
xnps PS PSB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 22 bit cells, kick
xpps PS PSB VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 22 bit cells, kick
.ends

* UNIT GROUPS
* Every unit is its own cap_cmim instance, so each one draws its own mismatch
.subckt juris_dac_group2 TOP BP
xc1 TOP BP cap_cmim w=1.5u l=1.5u
xc2 TOP BP cap_cmim w=1.5u l=1.5u
.ends juris_dac_group2

.subckt juris_dac_group4 TOP BP
xg1 TOP BP juris_dac_group2
xg2 TOP BP juris_dac_group2
.ends juris_dac_group4

.subckt juris_dac_group8 TOP BP
xg1 TOP BP juris_dac_group4
xg2 TOP BP juris_dac_group4
.ends juris_dac_group8

.subckt juris_dac_group16 TOP BP
xg1 TOP BP juris_dac_group8
xg2 TOP BP juris_dac_group8
.ends juris_dac_group16

.subckt juris_dac_group32 TOP BP
xg1 TOP BP juris_dac_group16
xg2 TOP BP juris_dac_group16
.ends juris_dac_group32

.subckt juris_dac_group64 TOP BP
xg1 TOP BP juris_dac_group32
xg2 TOP BP juris_dac_group32
.ends juris_dac_group64

.subckt juris_dac_group128 TOP BP
xg1 TOP BP juris_dac_group64
xg2 TOP BP juris_dac_group64
.ends juris_dac_group128

.subckt juris_dac_group256 TOP BP
xg1 TOP BP juris_dac_group128
xg2 TOP BP juris_dac_group128
.ends juris_dac_group256

.subckt juris_dac_group512 TOP BP
xg1 TOP BP juris_dac_group256
xg2 TOP BP juris_dac_group256
.ends juris_dac_group512

* BIT CELL
* Switch widths are totals over ng fingers, and ng is 1 or even to match the junction formulas below.
.subckt juris_dac_cell BP D PS PSB VREFP VREFN VDD VSS wp=0.15u ngp=1 wn=0.15u ngn=1
.param wnand={max(wp/12, 0.15u)} ; GP edge near 100 ps
.param wnorp={max(wn/5, 0.15u)} ; GN edge matched to GP
.param wnorn={max(wn/8, 0.15u)}
.param asp={ngp == 1 ? wp*0.34u : wp/ngp*(0.68u+(ngp-2)*0.19u)}
.param adp={ngp == 1 ? wp*0.34u : wp*0.19u}
.param psp={ngp == 1 ? 2*(wp+0.34u) : 2*(wp/ngp*(ngp/2+1)+0.68u+(ngp-2)*0.19u)}
.param pdp={ngp == 1 ? 2*(wp+0.34u) : (wp/ngp+0.38u)*ngp}
.param asn={ngn == 1 ? wn*0.34u : wn/ngn*(0.68u+(ngn-2)*0.19u)}
.param adn={ngn == 1 ? wn*0.34u : wn*0.19u}
.param psn={ngn == 1 ? 2*(wn+0.34u) : 2*(wn/ngn*(ngn/2+1)+0.68u+(ngn-2)*0.19u)}
.param pdn={ngn == 1 ? 2*(wn+0.34u) : (wn/ngn+0.38u)*ngn}

* reference switches
* The PMOS well sits on VREFP, so the switch has no body effect.
xmp BP GP VREFP VREFP sg13_lv_pmos w={wp} l=0.13u ng={ngp} as={asp} ad={adp} ps={psp} pd={pdp}
xmn BP GN VREFN VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn} as={asn} ad={adn} ps={psn} pd={pdn}

* GP = NAND(D, PSB)
xma1 GP D VDD VDD sg13_lv_pmos w={wnand} l=0.13u as={wnand*0.34u} ad={wnand*0.34u} ps={2*(wnand+0.34u)} pd={2*(wnand+0.34u)}
xma2 GP PSB VDD VDD sg13_lv_pmos w={wnand} l=0.13u as={wnand*0.34u} ad={wnand*0.34u} ps={2*(wnand+0.34u)} pd={2*(wnand+0.34u)}
xma3 GP D NA VSS sg13_lv_nmos w={wnand} l=0.13u as={wnand*0.34u} ad={wnand*0.34u} ps={2*(wnand+0.34u)} pd={2*(wnand+0.34u)}
xma4 NA PSB VSS VSS sg13_lv_nmos w={wnand} l=0.13u as={wnand*0.34u} ad={wnand*0.34u} ps={2*(wnand+0.34u)} pd={2*(wnand+0.34u)}

* GN = NOR(D, PS)
xmo1 NO PS VDD VDD sg13_lv_pmos w={wnorp} l=0.13u as={wnorp*0.34u} ad={wnorp*0.34u} ps={2*(wnorp+0.34u)} pd={2*(wnorp+0.34u)}
xmo2 GN D NO VDD sg13_lv_pmos w={wnorp} l=0.13u as={wnorp*0.34u} ad={wnorp*0.34u} ps={2*(wnorp+0.34u)} pd={2*(wnorp+0.34u)}
xmo3 GN D VSS VSS sg13_lv_nmos w={wnorn} l=0.13u as={wnorn*0.34u} ad={wnorn*0.34u} ps={2*(wnorn+0.34u)} pd={2*(wnorn+0.34u)}
xmo4 GN PS VSS VSS sg13_lv_nmos w={wnorn} l=0.13u as={wnorn*0.34u} ad={wnorn*0.34u} ps={2*(wnorn+0.34u)} pd={2*(wnorn+0.34u)}
.ends juris_dac_cell

* ONE SIDE OF THE ARRAY
.subckt juris_dac TOP BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 PS PSB VREFP VREFN VDD VSS

* capacitors
xa9 TOP BP9 juris_dac_group512
xa8 TOP BP8 juris_dac_group256
xa7 TOP BP7 juris_dac_group128
xa6 TOP BP6 juris_dac_group64
xa5 TOP BP5 juris_dac_group32
xa4 TOP BP4 juris_dac_group16
xa3 TOP BP3 juris_dac_group8
xa2 TOP BP2 juris_dac_group4
xa1 TOP BP1 juris_dac_group2
xa0 TOP BP0 cap_cmim w=1.5u l=1.5u
xa10 TOP BP10 cap_cmim w=1.5u l=1.5u ; dummy

* bit cells
* PMOS sized for slew at slow, where its gate drive is only VREFP
* NMOS at a quarter of the PMOS, which matches their saturation currents
xb9 BP9 D9 PS PSB VREFP VREFN VDD VSS juris_dac_cell wp=24u ngp=8 wn=6u ngn=2 ; MSB, 1.85 pF
xb8 BP8 D8 PS PSB VREFP VREFN VDD VSS juris_dac_cell wp=12u ngp=4 wn=3u ngn=2 ; half of bit 9
xb7 BP7 D7 PS PSB VREFP VREFN VDD VSS juris_dac_cell wp=6u ngp=2 wn=1.6u ; scaled, NMOS up for narrow width
xb6 BP6 D6 PS PSB VREFP VREFN VDD VSS juris_dac_cell wp=3u wn=0.85u ; scaled, NMOS up for narrow width
xb5 BP5 D5 PS PSB VREFP VREFN VDD VSS juris_dac_cell wp=1.5u wn=0.45u ; scaled, NMOS up for narrow width
xb4 BP4 D4 PS PSB VREFP VREFN VDD VSS juris_dac_cell wp=0.75u wn=0.2u ; scaled
xb3 BP3 D3 PS PSB VREFP VREFN VDD VSS juris_dac_cell wp=0.38u ; scaled, NMOS at minimum
xb2 BP2 D2 PS PSB VREFP VREFN VDD VSS juris_dac_cell wp=0.19u ; scaled
xb1 BP1 D1 PS PSB VREFP VREFN VDD VSS juris_dac_cell ; minimum size
xb0 BP0 D0 PS PSB VREFP VREFN VDD VSS juris_dac_cell ; minimum size
xb10 BP10 D10 PS PSB VREFP VREFN VDD VSS juris_dac_cell ; dummy, D tied outside

* wire loads
cw_top TOP VSS 20f ; wire
cw_bp9 BP9 VSS 15f ; wire
cw_bp8 BP8 VSS 10f ; wire
cw_bp7 BP7 VSS 5f ; wire
cw_bp6 BP6 VSS 5f ; wire
cw_bp5 BP5 VSS 5f ; wire
cw_bp4 BP4 VSS 5f ; wire
cw_bp3 BP3 VSS 5f ; wire
cw_bp2 BP2 VSS 5f ; wire
cw_bp1 BP1 VSS 5f ; wire
cw_bp0 BP0 VSS 5f ; wire
cw_bp10 BP10 VSS 5f ; wire
.ends juris_dac

.subckt juris_comparator INP INN CLKC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN RDY VDD VSS

* CLOCK
xclk1n clkb CLKC VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclk1p clkb CLKC VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclk2n clkd clkb VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; latch tail and precharge
xclk2p clkd clkb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The integrator reset is released two gates after the tail switches close, so the charge
* that the tail drains dump into the sources is sunk before the integration starts.
xclk3n reset clkd VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclk3p reset clkd VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BIAS
* I = Vgs(xb1)/R falls with temperature, which keeps I*Rdeg + I/gm of the pair nearly flat.
* The preamplifier keeps this static bias, about 1.9 uA and 7% of its clocked current, rather
* than a capacitor tail, whose step ran out of headroom at slow (doc/comparator.md).
xb1 loop vref VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; Vgs reference, vref over 0.25 V at fast
xb2 pbias loop vref VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; low Vgs keeps loop clear of VDD when cold
xrb vref VSS VSS rppd w=0.5u l=700u ; 1 uA at tt
xb3 pbias pbias VDD VDD sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1/120 of a tail
xb4 loop pbias VDD VDD sg13_lv_pmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half current, saves static current
* Two long always-on devices: the first lifts the loop out of its zero-current state, the
* second takes a supply-dependent share of the reference current to offset the tails' gain
* in current with VDD.
xstart loop VSS VDD VDD sg13_lv_pmos w=0.15u l=80u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; start-up trickle
xsupply vref VSS VDD VDD sg13_lv_pmos w=0.15u l=36u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; supply compensation
xcbias pbias VDD cap_cmim w=24u l=24u ; holds the tail drain kick to about 50 mV at fast

* START-UP
* The decoupling holds pbias at VDD as the supply rises, and the loop alone would take over a
* microsecond to pull it down. xkick pulls it down until a small copy of the tail current
* lifts biasok. The sink is gated by the kick itself, so nothing flows once the bias runs.
xsense biasok pbias VDD VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; outruns the sink near the final bias
xsink biasok startkick VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weaker than xsense near the final bias
xkickin startkick biasok VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkickip startkick biasok VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkick pbias startkick VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pulls tens of uA
xbiasokc biasok VSS cap_cmim w=4u l=4u ; biasok starts low on a fast ramp
xstartkc startkick VDD cap_cmim w=3u l=3u

* PREAMPLIFIER TAILS
* Split tails with Rdeg between the sources: no DC drop at balance, so no headroom is lost.
xtailp tailp pbias VDD VDD sg13_lv_pmos w=120u l=0.25u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u ; weak inversion for headroom at 1.08 V
xtailn tailn pbias VDD VDD sg13_lv_pmos w=120u l=0.25u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
xswp srcp tailon tailp VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 15 mV drop at slow
xswn srcn tailon tailn VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* The dummies turn on as the tail switches turn off and take back their charge, which would
* otherwise lift the sources and integrators over VDD after a late decision.
xdummyswp srcp tailonb srcp VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; half a switch
xdummyswn srcn tailonb srcn VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* Between integrations 1/400 of the tail current runs through the pair into the reset
* integrators, so each source settles to a level that the present input alone sets. A source
* held at a rail instead costs the charge of the whole node at every decision.
xtrickp srcp pbias VDD VDD sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.23 uA at tt
xtrickn srcn pbias VDD VDD sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrdeg srcp srcn VSS rhigh w=2u l=0.8u ; Rdeg, its share falls with temperature and rises at slow

* TAIL ENABLE
* The tails run while CLKC is high and neither latch side has fallen, which stops the
* integrators as soon as the latch has decided.
xundp1 undecided decp undecidedm VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xundp2 undecidedm decn VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xundn1 undecided decp VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xundn2 undecided decn VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtonp1 tailon CLKC VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xtonp2 tailon undecided VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xtonn1 tailon CLKC tailon1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=1.36p ps=4.76u pd=9.36u ; drives both switches
xtonn2 tailon1 undecided VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=1.36p ps=4.76u pd=9.36u
xtonbn tailonb tailon VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives both dummies
xtonbp tailonb tailon VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT PAIR AND INTEGRATORS
* The wells sit at VDD, so no node of the pair floats between integrations.
xinp intn INP srcp VDD sg13_lv_pmos w=128u l=0.13u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u ; headroom at 1.08 V
xinn intp INN srcn VDD sg13_lv_pmos w=128u l=0.13u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
xresetp intp reset VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xresetn intn reset VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfixp intp VSS cap_cmim w=2u l=2u ; centres the step in its window with the drawn wiring
xfixn intn VSS cap_cmim w=2u l=2u

* TRIM
* Offset binary: bit i puts 2^i units on intp when set and on intn when clear. Each unit
* is a separate small cap_cmim with two switch fingers of its own, so every bit scales exactly.
* The unit is 1.61 um rather than near the 1.14 um minimum, because the drawn wiring on intp
* and intn (about 94 fF each) would otherwise pull the step under 2.0 mV.
* Bits 2 to 4 are split into columns of two units with a switch and plate each, because
* plate wiring that joined the columns made an open switch leave much of its bit in place.
* BIT 0
xtrimi0n trimb0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; code inverter
xtrimi0p trimb0 TRIM0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtrimsp0 platep0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u ; two 0.15u fingers per unit
xtrimsn0 platen0 trimb0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
xtrimp0_0 intp platep0 cap_cmim w=1.61u l=1.61u
xtrimn0_0 intn platen0 cap_cmim w=1.61u l=1.61u
* BIT 1
xtrimi1n trimb1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimi1p trimb1 TRIM1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtrimsp1 platep1 TRIM1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsn1 platen1 trimb1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimp1_0 intp platep1 cap_cmim w=1.61u l=1.61u
xtrimp1_1 intp platep1 cap_cmim w=1.61u l=1.61u
xtrimn1_0 intn platen1 cap_cmim w=1.61u l=1.61u
xtrimn1_1 intn platen1 cap_cmim w=1.61u l=1.61u
* BIT 2
xtrimi2n trimb2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimi2p trimb2 TRIM2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtrimsp2_0 platep2_0 TRIM2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u ; one switch and plate per column of two units
xtrimsp2_1 platep2_1 TRIM2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsn2_0 platen2_0 trimb2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsn2_1 platen2_1 trimb2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimp2_0 intp platep2_0 cap_cmim w=1.61u l=1.61u
xtrimp2_1 intp platep2_0 cap_cmim w=1.61u l=1.61u
xtrimp2_2 intp platep2_1 cap_cmim w=1.61u l=1.61u
xtrimp2_3 intp platep2_1 cap_cmim w=1.61u l=1.61u
xtrimn2_0 intn platen2_0 cap_cmim w=1.61u l=1.61u
xtrimn2_1 intn platen2_0 cap_cmim w=1.61u l=1.61u
xtrimn2_2 intn platen2_1 cap_cmim w=1.61u l=1.61u
xtrimn2_3 intn platen2_1 cap_cmim w=1.61u l=1.61u
* BIT 3
xtrimi3n trimb3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimi3p trimb3 TRIM3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtrimsp3_0 platep3_0 TRIM3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsp3_1 platep3_1 TRIM3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsp3_2 platep3_2 TRIM3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsp3_3 platep3_3 TRIM3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsn3_0 platen3_0 trimb3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsn3_1 platen3_1 trimb3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsn3_2 platen3_2 trimb3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsn3_3 platen3_3 trimb3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimp3_0 intp platep3_0 cap_cmim w=1.61u l=1.61u
xtrimp3_1 intp platep3_0 cap_cmim w=1.61u l=1.61u
xtrimp3_2 intp platep3_1 cap_cmim w=1.61u l=1.61u
xtrimp3_3 intp platep3_1 cap_cmim w=1.61u l=1.61u
xtrimp3_4 intp platep3_2 cap_cmim w=1.61u l=1.61u
xtrimp3_5 intp platep3_2 cap_cmim w=1.61u l=1.61u
xtrimp3_6 intp platep3_3 cap_cmim w=1.61u l=1.61u
xtrimp3_7 intp platep3_3 cap_cmim w=1.61u l=1.61u
xtrimn3_0 intn platen3_0 cap_cmim w=1.61u l=1.61u
xtrimn3_1 intn platen3_0 cap_cmim w=1.61u l=1.61u
xtrimn3_2 intn platen3_1 cap_cmim w=1.61u l=1.61u
xtrimn3_3 intn platen3_1 cap_cmim w=1.61u l=1.61u
xtrimn3_4 intn platen3_2 cap_cmim w=1.61u l=1.61u
xtrimn3_5 intn platen3_2 cap_cmim w=1.61u l=1.61u
xtrimn3_6 intn platen3_3 cap_cmim w=1.61u l=1.61u
xtrimn3_7 intn platen3_3 cap_cmim w=1.61u l=1.61u
* BIT 4
xtrimi4n trimb4 TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimi4p trimb4 TRIM4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtrimsp4_0 platep4_0 TRIM4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsp4_1 platep4_1 TRIM4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsp4_2 platep4_2 TRIM4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsp4_3 platep4_3 TRIM4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsp4_4 platep4_4 TRIM4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsp4_5 platep4_5 TRIM4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsp4_6 platep4_6 TRIM4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsp4_7 platep4_7 TRIM4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsn4_0 platen4_0 trimb4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsn4_1 platen4_1 trimb4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsn4_2 platen4_2 trimb4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsn4_3 platen4_3 trimb4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsn4_4 platen4_4 trimb4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsn4_5 platen4_5 trimb4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsn4_6 platen4_6 trimb4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimsn4_7 platen4_7 trimb4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrimp4_0 intp platep4_0 cap_cmim w=1.61u l=1.61u
xtrimp4_1 intp platep4_0 cap_cmim w=1.61u l=1.61u
xtrimp4_2 intp platep4_1 cap_cmim w=1.61u l=1.61u
xtrimp4_3 intp platep4_1 cap_cmim w=1.61u l=1.61u
xtrimp4_4 intp platep4_2 cap_cmim w=1.61u l=1.61u
xtrimp4_5 intp platep4_2 cap_cmim w=1.61u l=1.61u
xtrimp4_6 intp platep4_3 cap_cmim w=1.61u l=1.61u
xtrimp4_7 intp platep4_3 cap_cmim w=1.61u l=1.61u
xtrimp4_8 intp platep4_4 cap_cmim w=1.61u l=1.61u
xtrimp4_9 intp platep4_4 cap_cmim w=1.61u l=1.61u
xtrimp4_10 intp platep4_5 cap_cmim w=1.61u l=1.61u
xtrimp4_11 intp platep4_5 cap_cmim w=1.61u l=1.61u
xtrimp4_12 intp platep4_6 cap_cmim w=1.61u l=1.61u
xtrimp4_13 intp platep4_6 cap_cmim w=1.61u l=1.61u
xtrimp4_14 intp platep4_7 cap_cmim w=1.61u l=1.61u
xtrimp4_15 intp platep4_7 cap_cmim w=1.61u l=1.61u
xtrimn4_0 intn platen4_0 cap_cmim w=1.61u l=1.61u
xtrimn4_1 intn platen4_0 cap_cmim w=1.61u l=1.61u
xtrimn4_2 intn platen4_1 cap_cmim w=1.61u l=1.61u
xtrimn4_3 intn platen4_1 cap_cmim w=1.61u l=1.61u
xtrimn4_4 intn platen4_2 cap_cmim w=1.61u l=1.61u
xtrimn4_5 intn platen4_2 cap_cmim w=1.61u l=1.61u
xtrimn4_6 intn platen4_3 cap_cmim w=1.61u l=1.61u
xtrimn4_7 intn platen4_3 cap_cmim w=1.61u l=1.61u
xtrimn4_8 intn platen4_4 cap_cmim w=1.61u l=1.61u
xtrimn4_9 intn platen4_4 cap_cmim w=1.61u l=1.61u
xtrimn4_10 intn platen4_5 cap_cmim w=1.61u l=1.61u
xtrimn4_11 intn platen4_5 cap_cmim w=1.61u l=1.61u
xtrimn4_12 intn platen4_6 cap_cmim w=1.61u l=1.61u
xtrimn4_13 intn platen4_6 cap_cmim w=1.61u l=1.61u
xtrimn4_14 intn platen4_7 cap_cmim w=1.61u l=1.61u
xtrimn4_15 intn platen4_7 cap_cmim w=1.61u l=1.61u

* DUMMY UNIT
* One unit held on at intn and one held off at intp cancel the half step of code 16.
xdummysp dummyp VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
xdummysn dummyn VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
xdummyp intp dummyp cap_cmim w=1.61u l=1.61u
xdummyn intn dummyn cap_cmim w=1.61u l=1.61u

* STRONGARM LATCH
xltail latchs clkd VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xlinp midp intp latchs VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; small to limit kickback
xlinn midn intn latchs VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlnp latp latn midp VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xlnn latn latp midn VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xlpp latp latn VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlpn latn latp VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xprep latp clkd VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; holds the high side near VDD as the other recharges
xpren latn clkd VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpremp midp clkd VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; no decision left on the stack
xpremn midn clkd VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* LATCH BUFFERS
* The SR latch loads its inputs differently in each state, so two inverters keep that
* state-dependent load off the StrongARM outputs.
xbuf1pn decp latp VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xbuf1pp decp latp VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xbuf2pn setp decp VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xbuf2pp setp decp VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xbuf1nn decn latn VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xbuf1np decn latn VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xbuf2nn setn decn VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xbuf2np setn decn VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* SR LATCH
xsrpp1 OUTP setp VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsrpp2 OUTP OUTN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsrpn1 OUTP setp stackp VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrpn2 stackp OUTN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrnp1 OUTN setn VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsrnp2 OUTN OUTP VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsrnn1 OUTN setn stackn VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrnn2 stackn OUTP VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* READY
* Both orders of the series pair, so setp and setn see the same load.
xrdyp1 RDY setp VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xrdyp2 RDY setn VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xrdyn1 RDY setp readya VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdyn2 readya setn VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdyn3 RDY setn readyb VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdyn4 readyb setp VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends juris_comparator

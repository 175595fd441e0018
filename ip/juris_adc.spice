.subckt juris_adc VINP VINN VREFP VREFN VCM SAMPLE CMPCLK
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN RDY VDD VSS

* PHASE DRIVERS
xphase SAMPLE PT PTB PS PSB VDD VSS juris_phase

* SAMPLING FRONT END
xfront VINP VINN
+ BPP10 BPP9 BPP8 BPP7 BPP6 BPP5 BPP4 BPP3 BPP2 BPP1 BPP0
+ BPN10 BPN9 BPN8 BPN7 BPN6 BPN5 BPN4 BPN3 BPN2 BPN1 BPN0
+ TOPP TOPN VCM PT PTB PS PSB VDD VSS juris_frontend

* ARRAYS
* The N side takes the complement code, and its dummy is tied high.
xdacp TOPP BPP10 BPP9 BPP8 BPP7 BPP6 BPP5 BPP4 BPP3 BPP2 BPP1 BPP0
+ VSS DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 PS PSB VREFP VREFN VDD VSS juris_dac
xdacn TOPN BPN10 BPN9 BPN8 BPN7 BPN6 BPN5 BPN4 BPN3 BPN2 BPN1 BPN0
+ VDD DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 PS PSB VREFP VREFN VDD VSS juris_dac

* COMPARATOR
xcmp TOPP TOPN CMPCLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN RDY VDD VSS juris_comparator

* WIRES BETWEEN BLOCKS
cw_topp TOPP VSS 8f ; wire, array to comparator
cw_topn TOPN VSS 8f ; wire, array to comparator
cw_pt PT VSS 5f ; wire
cw_ptb PTB VSS 5f ; wire
cw_ps PS VSS 20f ; wire, both arrays
cw_psb PSB VSS 20f ; wire, both arrays
.ends

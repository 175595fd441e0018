# juris_dac: KLU misplaces the floating top plate

## Symptom

With `.option klu` in the settling deck, the operating point put both top plates at 0.283 V, although their only DC path is 1 GΩ to VCM (0.45 V). The default solver gives 0.449 V on the same netlist.

## Cause

Every cap_cmim has a 55 mΩ series resistor, so each top plate is a cluster of 1025 nodes joined by conductances of 18 S and tied to the rest of the circuit by 1 nS. The KLU solution of that system is not accurate enough at DC. The transient was not visibly affected, and the settling figures were equal with both solvers (0.2887 LSB in the first cut at slow).

## Fix

dac_settle uses the default solver. It costs about 30% more time (36 s against 27 s at slow in a hand run). Any deck that holds a whole array and reads the top plate at DC should avoid KLU.

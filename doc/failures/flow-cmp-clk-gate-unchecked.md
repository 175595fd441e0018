# flow: the enable of the cmp_clk gate was not timed

## Symptom

The first run of the flow, `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=RUN NUM_CORES=2 RUN/logs/ihp-sg13g2/juris_sar/base/6_report.log` in a scratch folder RUN, routed with no violation, and its 6_finish.rpt gave 0.92 ns of setup slack and 0.19 ns on its worst hold path. None of its checks was on the AND gate that makes cmp_clk. In an openroad session on that run's 6_final.odb, with the slow Liberty, the project's SDC and the run's SPEF, `report_checks -path_delay min_max -through` the gate's enable pin found no path, with or without `set_clock_gating_check -setup 0 -hold 0`.

fire changes on the falling edge of clk and is ANDed with clk. If it settles after clk rises, or moves before clk has fallen at the gate, the comparator gets a short pulse. Nothing in the flow checked either edge.

## Cause

OpenSTA inferred no gating check on the gate. The usual rule infers one only where the gated clock goes on to clock something, and cmp_clk leaves the block at a port, so nothing inside uses it as a clock. The gate's enable was therefore neither an endpoint nor a check.

## Fix

flow/report.tcl finds the gate from the cmp_clk port, back through the output buffer, and fails if it is not one AND gate with one clock input. It adds two data checks on the enable against the gate's clock input: setup against the rising edge and hold against the falling edge. A data check is zero-cycle. Without a multicycle, the setup check paired the falling edge that launches fire with the rising edge before it, which gave -8.30 ns at slow. `set_multicycle_path -setup 1` and `-hold -1` pair it with the next rising edge for setup and the same falling edge for hold.

`signoff sim signoff/juris.toml flow --corner tt` then reports these checks on the gate, in 7_slack_slow.log and 7_slack_fast.log of its run folder:

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow | 7.33 ns | 0.43 ns |
| fast | 7.61 ns | 0.18 ns |

The hold check at fast is now the worst hold slack of the block, and it sets the figure hold_slack_ns at 0.1839 ns. The gate's name comes from synthesis, so the checks are added in the report script and not in the SDC. The flow's own hold repair therefore does not see them.

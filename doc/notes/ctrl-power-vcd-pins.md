# 2026-12-26 ctrl: report_power gave one figure for idle and counting
Seen: flow/ctrl_report.py, first cut: 86.6 uW in both states, the clock gate closed (0 gated clock edges in 200 clocks) and open (200 in 200); report_activity_annotation read 11 pins from the VCD and left 487 unannotated.
Cause: the bench dumped level 1 of the netlist, its wires only; read_vcd annotates cell pins, so only the ports matched and OpenSTA propagated its default activity from them in both runs.
Fix: the bench dumps level 2, the cells' ports (498 pins annotated, 0 left); the report refuses a state with any pin unannotated. Idle 0.72 uA, counting 52.2 uA (run: python3 flow/ctrl_report.py after make ctrl).

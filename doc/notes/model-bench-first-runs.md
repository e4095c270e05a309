# 2026-12-25 model bench and characterise: first runs that gave no figure or a wrong one
Seen, three times while the benches were built:
1. The block runs of benches/model.py, started by hand with only SIGNOFF_HEADER and SIGNOFF_NETLIST set, read ota_ac at ss_cold as GBW 42.4 MHz against the sign-off run's 38.4 MHz. Cause: ngspice ran without signoff's start-up file, so without the kit's compatibility mode (ngbehavior hsa). Fix: the bench needs SPICE_USERINIT_DIR, which signoff sets for a command bench, and fails without it; it writes no start-up file of its own.
2. Every corner ended "model_step: no figure m3a_vsd_min". Cause: ngspice prints a measure as "name = value at= time", and the figure reader took only "name = value" lines. Fix: the reader takes the optional "at=" part; tests/test_model_bench.py reads both forms.
3. `make characterise` stopped at ff_hot. Cause: it ran the bench supply, whose row supply_current holds 0.8 mA at tt only, and `signoff sim` judged that row at ff_hot (0.983 mA) and exited 1. Fix: the datasheet's other corners run the same deck as the bench supply_corners, which no row uses.

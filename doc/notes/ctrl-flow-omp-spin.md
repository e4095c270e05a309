# 2026-12-26 ctrl: the flow slower on 8 cores than on 2
Seen: make ctrl took 96 s with NUM_CORES=2 and 134 s with NUM_CORES=8, on a host with a load of 4 to 6 from other jobs; global placement (3_1 and 3_3) took 24 to 26 s each on 8 threads against 1 to 2 s on 2, at 480 to 560 % CPU.
Cause: OpenROAD's OpenMP threads spin while they wait; 8 spinning threads on a shared host starve the ones with work.
Fix: the Makefile runs the flow with OMP_WAIT_POLICY=passive. Global placement 1.6 s on 8 threads, the same placement (3_3_place_gp.odb's hash unchanged) and the same routed block; make ctrl 83 s on 8 cores and 83 s on 2 at that load (run: make ctrl-clean; make ctrl NUM_CORES=8, and NUM_CORES=2).

# 2026-12-25 bias: core super-Wilson loop rang and relaxed
Seen: scratch tran from a 10 us ramp at tt, gate capacitance only: the core current swung between 30 nA and 2.7 uA with a 13 us period. With 0.5 pF on A a 100 nA current step into A (scratch kick run, tt) overshot IBC by 63 %, with 2 pF by 17 %; 2 to 5 pF on G left the core off its operating point at tt. The ibn mirror alone overshot 78 % on the same kick into AN.
Cause: A is the loop's high-impedance node and sets the dominant pole; G, with 1.8 pF of pfet gate from the core and its copies, is the second pole, so capacitance on G only lowers the phase margin.
Fix: 2 pF cap_mim_m3_1 in series with 80 kohm res_high_po on A, and 1 pF with 80 kohm on AN (lead-lag). Kick overshoot 0.0 % at tt, ss_cold, ss_hot and ff_hot; bias_sw_step prints sw_overshoot_pct 0.29 to 0.68 (runs: kick and bias_sw_step, all four corners).

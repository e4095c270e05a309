# 2026-12-25 ota: top and sink super-Wilson mirrors rang inside the closed loop
Seen: tran at tt, first cut with an ideal bias stand-in: the output common mode swung by 70 mV at ~4 MHz with no signal, and the gain bench read noise on a 100 kHz sine. Node A of the top source swung from 0.12 to 0.75 V.
Cause: each mirror's own loop (A, M3, X, M5, G, M4) had node A with only gate capacitance against a slow node G (5.5 pF of 240 um2 gates fed by a few uA of IbG), so A and G gave two poles close together. In isolation a 10 % input step overshot 59 % (top) and 130 % (sink).
Fix: smaller stacked gates (top 24/1.6, sink 3/4.5) so that node G is fast, 2 pF on the sinks' node A, and 1 pF behind 20 kohm on the top sources' node A. sw_step reads 0 % overshoot at tt, ss_cold, ss_hot and ff_hot (run: signoff sim signoff/wealdamp.toml sw_step at each corner).

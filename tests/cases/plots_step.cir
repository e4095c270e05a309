plots stand-in step: 0.5 V differential steps up at 0.5 us and down at 2 us through one RC pole,
* tau 20 ns for the transistors' trace (time, vod, cm) and 25 ns for the model's (time, vod);
* each settles to 0.1 % in tau ln(1000) after its 1 ns edge: 138.2 ns and 172.7 ns, plus ~0.5 ns
* run: ngspice -b plots_step.cir, which writes plots_step_trace.txt and plots_model_trace.txt
vs s 0 pwl(0 -0.25 0.5u -0.25 0.501u 0.25 2u 0.25 2.001u -0.25)
r1 s vod 1k
c1 vod 0 20p
r2 s vmod 1k
c2 vmod 0 25p
* the common mode's error: 1 mV
vcm cm 0 dc 1m
.control
set num_threads=1
set wr_singlescale
tran 1n 3.5u 0 5n
wrdata plots_step_trace.txt v(vod) v(cm)
wrdata plots_model_trace.txt v(vmod)
.endc
.end

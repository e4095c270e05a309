plots stand-in thd: 1.6 Vpp differential at 10 kHz with the 3rd harmonic at -60 dBc and the 5th at -80 dBc
* THD = 10 log10(1e-6 + 1e-8) = -59.957 dBc; four periods, maxstep T/125
* run: ngspice -b plots_thd.cir, which writes plots_thd_out.txt; then python3 benches/thd_post.py
* --freq 10e3 --periods 4 --file plots_thd_out.txt > plots_thd_post.log
v1 outp m3 dc 0 sin(0 0.8 10k)
v3 m3 m5 dc 0 sin(0 0.8m 30k)
v5 m5 0 dc 0 sin(0 80u 50k)
r1 outp 0 10k
.control
set num_threads=1
tran 0.8u 400u 0 0.8u
wrdata plots_thd_out.txt v(outp)
.endc
.end

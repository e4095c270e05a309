# 2026-12-26 benches: an operating point taken from a ringing supply ramp
Seen: the sign-off run at commit 897706c (every leaf extracted but the pin buffers), offset_sigma and psrr_100k at ss_cold: sample 9 printed no figure, its operating point outside the bench's window (0.25 mA from VDD against 0.43 to 0.63 mA in the other samples), with 86 uA flowing out of fbnet's well strap into VDD. The same sample's true transient from a 10 us supply ramp (tran to 100 us) drew a steady 0.430 mA with fbnet's wells at 0.15 nA.
Cause: the benches take every operating point from optran's supply ramp, and with trapezoidal integration the extracted leaves' capacitors were still ringing at its end; newton failed from there and ngspice's fallback kept the moving state. The state moved with the ramp's step: 0.25 mA at 100 ns and 60 us, 0.89 mA at 50 ns, 0.43 mA at 200 ns.
Fix: `.options method=gear` in the benches whose operating point comes from optran and which run no transient of their own (offset, psrr, noise, cl_ac, gain_mm, and loop_dm and loop_cm through loop_break.inc). With gear, sample 9 reads 0.430 mA at steps of 50, 100 and 200 ns, the same as the true ramp, and sample 1's offset is unchanged to four digits (0.8937 mV). `signoff sim signoff/wealdamp.toml offset --corner ss_cold` then gave a figure in all 50 samples (0.44 to 0.63 mA).

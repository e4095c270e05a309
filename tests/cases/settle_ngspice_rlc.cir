settle input: differential 0.5 V steps through series RLC, w0 = 2 pi 30 MHz, zeta = 0.5
* up at 10 ns, down at 210 ns, 10 ps edges; L = 1/(w0^2 C), R = 2 zeta sqrt(L/C)
vp sp 0 pwl(0 0.9 10n 0.9 10.01n 1.15 210n 1.15 210.01n 0.9)
vn sn 0 pwl(0 0.9 10n 0.9 10.01n 0.65 210n 0.65 210.01n 0.9)
rp sp ap 530.5
lp ap outp 2.8145u
cp outp 0 10p
rn sn an 530.5
ln an outn 2.8145u
cn outn 0 10p
.control
set num_threads=1
* reltol 1e-5 and 0.5 ns steps hold ngspice's own error on the ringing to about 1 %
option reltol=1e-5
tran 0.5n 400n 0 0.5n
wrdata settle_ngspice_rlc.txt v(outp)-v(outn)
.endc
.end

thd_post input: 0.8 V differential sine at 10 kHz with a 3rd harmonic at -40 dBc
v1 outp midp dc 0 sin(0 0.4 10k)
v2 midp 0 dc 0.9 sin(0.9 0.004 30k)
v3 outn midn dc 0 sin(0 -0.4 10k)
v4 midn 0 dc 0.9 sin(0.9 -0.004 30k)
r1 outp outn 10k
.control
set num_threads=1
tran 0.5u 200u 0 0.5u
wrdata thd_ngspice_wrdata.txt v(outp)-v(outn)
.endc
.end

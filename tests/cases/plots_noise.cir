plots stand-in noise: 4 kohm thermal at the input of a gain of 4 with a 1 MHz pole, 1 kohm after it
* run: ngspice -b plots_noise.cir > plots_noise.log, which writes plots_noise_density.txt and
* plots_noise_parts.raw; then python3 benches/noise_top.py --file plots_noise_parts.raw --count 3
* > plots_noise_post.log (the raw file is not kept). sqrt(4kT 4k) = 8.14 nV/rtHz at the input and
* 1.0 nV/rtHz from each 1 kohm behind the gain of 4: 8.27 nV/rtHz below 1 MHz
vinp in 0 dc 0 ac 1
r1 in a 4k
e1 b 0 a 0 4
r2 b c 1k
c2 c 0 159.155p
eb c2 0 c 0 1
r3 c2 out 1k
rl out 0 1g
.control
set num_threads=1
ac dec 1 1k 100k
let gpin = abs(v(out)/v(in))
let g1k = gpin[0]
let g100k = gpin[2]
noise v(out) vinp dec 1 1k 100k 1
setplot noise1
let vn_1k_nv = 1e9*onoise_spectrum[0]/ac1.g1k
let vn_100k_nv = 1e9*onoise_spectrum[2]/ac1.g100k
print vn_100k_nv vn_1k_nv
set filetype=ascii
write plots_noise_parts.raw
ac dec 20 100 10meg
let gfine = abs(v(out)/v(in))
noise v(out) vinp dec 20 100 10meg
setplot noise3
let vn_nv_rthz = 1e9*onoise_spectrum/ac2.gfine
wrdata plots_noise_density.txt vn_nv_rthz
.endc
.end

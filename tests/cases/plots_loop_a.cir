plots stand-in loop gain a: 80 dB, poles at 1 kHz and 20meg, written as benches/loop_break.inc writes it
* two RC poles between unity buffers: 1 kohm with 159.155 nF is 1 kHz, 1 kohm with 7.95775p is 20meg
* run: ngspice -b plots_loop_a.cir > plots_loop_a.log, which writes plots_loop_a.txt;
* pm_deg 65.53 (two poles: 180 - atan(9.104/0.001) - atan(9.104/20) deg)
vin in 0 dc 0 ac 1
r1 in a 1k
c1 a 0 159.155n
e1 b 0 a 0 1
r2 b c 1k
c2 c 0 7.95775p
e2 t 0 c 0 1e4
.control
set num_threads=1
ac dec 40 1k 1g
let t = v(t)
let tdb = db(t)
let tph = 180/pi*cph(t)
wrdata plots_loop_a.txt tdb tph
meas ac ugf when tdb=0
meas ac phase_ugf find tph when tdb=0
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
print ugf_mhz pm_deg
.endc
.end

plots stand-in closed loop: a gain of 4 (12.04 dB) with one pole at 10 MHz, written as benches/cl_ac.sp writes it
* 1 kohm with 15.9155 pF is 10 MHz
* run: ngspice -b plots_cl.cir > plots_cl.log, which writes plots_cl_gain.txt; bw_mhz 9.98
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac -0.5
e1 a 0 inp inn 4
r1 a outp 1k
c1 outp 0 15.9155p
.control
set num_threads=1
ac dec 40 1k 1g
let g = v(outp)/(v(inp)-v(inn))
let gdb = db(g)
wrdata plots_cl_gain.txt gdb
meas ac gain_db find gdb at=10k
meas ac peak_db max gdb
let g3 = gain_db - 3
meas ac bw when gdb=g3 fall=1
let bw_mhz = bw/1e6
print gain_db peak_db bw_mhz
.endc
.end

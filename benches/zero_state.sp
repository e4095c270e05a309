wealdamp zero_state: the bias released from its zero-current state, at gain 4
* The bias core's gate G, its nfet gate VN, the cascode gate A and the start-up's latch node SU are
* held, for the operating point, at the values of a state in which the whole circuit drew 5.9 nA
* (G 0.624 V and SU 0.656 V under VDD, VN 0.296 V, A 0.512 V; tt, 1.62 V, -40 C), then let go with
* the supply steady. The start-up must bring the driver up: the figure is the last time the output
* common mode comes within 25 mV of VCM, or the differential output within 1 % of the 0.4 V that
* the gain makes (read over the last 5 us), whichever is later
.include spice/wealdamp.spice
.include spice/adc_load.spice
.include benches/pins.inc

vsup vsrc 0 dc {vdd}
rsup vsrc vdd 0.5
vref vcmsrc 0 dc {vdd/2}
rref vcmsrc vcm 100

* 0.1 v differential at the pins around vcm, 0.4 v at the outputs
vsp sp 0 dc {vdd/2+0.05}
vsn sn 0 dc {vdd/2-0.05}
rsp sp inp 100
rsn sn inn 100

xdut vdd 0 inp inn outp outn vcm s1 s2 s4 s8 pd s1b s2b s4b s8b pdb wealdamp
xload outp outn 0 adc_load

.ic v(xdut.xblk.xbias.g)={vdd-0.624} v(xdut.xblk.xbias.vn)=0.296 v(xdut.xblk.xbias.a)=0.512
+ v(xdut.xblk.xbias.su)={vdd-0.656}

.control
save outp outn vcm vsup#branch
tran 10n 40u 0 20n
let vod = v(outp) - v(outn)
let cm_err = abs((v(outp) + v(outn))/2 - v(vcm))
meas tran vod_end avg vod from=35u to=40u
let dm_err = abs(vod - vod_end)
let dm_band = 0.01*abs(vod_end)
meas tran t_cm when cm_err=0.025 fall=last
meas tran t_dm when dm_err=$&dm_band fall=last
let t_late = (t_cm + t_dm)/2 + abs(t_cm - t_dm)/2
let t_run_us = 1e6*t_late
meas tran idd_end avg i(vsup) from=35u to=40u
let idd_end_ma = -1000*idd_end
print vod_end idd_end_ma
echo "t_run_us = $&t_run_us"
.endc
.end

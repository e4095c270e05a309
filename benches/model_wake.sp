wealdamp model_wake: one power-down cycle under a signal, for the model's wake-up
* benches/wake.sp cut to one cycle: supply ramp with PD low, awake by 12 us; PD high for 6 us from 12 us,
* so it falls at 18 us; 10 us awake after it. model.py reads the wake-up with benches/wake.py's measure,
* against the last 3 us before 28 us
.include spice/wealdamp.spice
.include spice/adc_load.spice
.include benches/pins.inc
.param pins_ramp=1 pd_hi={vddd} pd_t0=12u pd_width=6u pd_period=100u

vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 0.5
vref vcmsrc 0 pwl(0 0 10u {vdd/2})
rref vcmsrc vcm 100

* the held input of wake.sp: 0.4 v differential at the outputs at every gain
vsp sp 0 pwl(0 0 10u {vdd/2+0.2/gexp})
vsn sn 0 pwl(0 0 10u {vdd/2-0.2/gexp})
rsp sp inp 100
rsn sn inn 100

xdut vdd 0 inp inn outp outn vcm s1 s2 s4 s8 pd s1b s2b s4b s8b pdb wealdamp
xload outp outn 0 adc_load

.options reltol=1e-4
.control
set wr_singlescale
save outp outn vcm xdut.xblk.xbias.su
tran 2n 28u 0 20n
let vod = v(outp) - v(outn)
let cm_err = (v(outp) + v(outn))/2 - v(vcm)
wrdata wake_trace.txt vod cm_err
* the start-up fires at the release: its latch node SU falls
meas tran su_min min v(xdut.xblk.xbias.su) from=18u to=22u
* the outputs in power-down, against the model's 0 V
meas tran vout_pd_max max v(outp) from=16u to=18u
print su_min vout_pd_max
.endc
.end

wealdamp wake: three power-down cycles under a signal, from PD falling to the outputs settled
* supply ramp with PD low, awake by 20 us; PD high for 6 us from 20, 42 and 64 us, so it falls at 26,
* 48 and 70 us; 16 us awake after each. wake.py reads each wake-up against the last 3 us before the
* next power-down: the differential output within 0.1 % of its final value, and the output common
* mode within 25 mV of VCM
.include spice/wealdamp.spice
.include spice/adc_load.spice
.include benches/pins.inc
.param pins_ramp=1 pd_hi={vdd} pd_t0=20u pd_width=6u pd_period=22u

vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 0.5
vref vcmsrc 0 pwl(0 0 10u {vdd/2})
rref vcmsrc vcm 100

* a held differential input that makes 0.4 v differential at the outputs at every gain; icm_shift moves
* the pins' common mode off vcm, over the input range of -0.2 to +0.5 v
.param icm_shift=0
vsp sp 0 pwl(0 0 10u {vdd/2+icm_shift+0.2/gexp})
vsn sn 0 pwl(0 0 10u {vdd/2+icm_shift-0.2/gexp})
rsp sp inp 100
rsn sn inn 100

xdut vdd 0 inp inn outp outn vcm s1 s2 s4 s8 pd wealdamp
xload outp outn 0 adc_load

* the band is 0.4 mV: reltol 1e-5 as in gain_step
.options reltol=1e-5
.control
set wr_singlescale
save outp outn vcm vsup#branch xdut.xblk.xbias.su
tran 2n 86u 0 20n
let vod = v(outp) - v(outn)
let cm_err = (v(outp) + v(outn))/2 - v(vcm)
wrdata wake_trace.txt vod cm_err
* the start-up fires at each release: its latch node SU falls
meas tran su_min1 min v(xdut.xblk.xbias.su) from=26u to=30u
meas tran su_min2 min v(xdut.xblk.xbias.su) from=48u to=52u
meas tran su_min3 min v(xdut.xblk.xbias.su) from=70u to=74u
meas tran isup_pd avg i(vsup) from=24u to=26u
meas tran isup_on avg i(vsup) from=38u to=42u
let idd_pd_ua = -1e6*isup_pd
let idd_on_ma = -1000*isup_on
print su_min1 su_min2 su_min3 idd_pd_ua idd_on_ma
.endc
.end

wealdamp wake: three power-down cycles under a signal, from PD falling to the outputs settled
* supply ramp with PD low, awake by 12 us; PD high for 6 us from 16, 32 and 48 us, so it falls at 22,
* 38 and 54 us; 10 us awake after each. wake.py reads each wake-up against the last 3 us before the
* next power-down: the differential output within 0.1 % of its final value, and the output common
* mode within 25 mV of VCM
.include spice/wealdamp.spice
.include spice/adc_load.spice
.include benches/pins.inc
.param pins_ramp=1 pd_hi={vddd} pd_t0=16u pd_width=6u pd_period=16u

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

xdut vdd 0 inp inn outp outn vcm s1 s2 s4 s8 pd s1b s2b s4b s8b pdb wealdamp
xload outp outn 0 adc_load

* the band is 0.4 mV, 1e-3 of the output: reltol 1e-4 reads the wake-up within 0.01 us of 1e-5
.options reltol=1e-4
.control
set wr_singlescale
save outp outn vcm vsup#branch xdut.xblk.xbias.su
tran 2n 64u 0 20n
let vod = v(outp) - v(outn)
let cm_err = (v(outp) + v(outn))/2 - v(vcm)
wrdata wake_trace.txt vod cm_err
* the start-up fires at each release: its latch node SU falls
meas tran su_min1 min v(xdut.xblk.xbias.su) from=22u to=26u
meas tran su_min2 min v(xdut.xblk.xbias.su) from=38u to=42u
meas tran su_min3 min v(xdut.xblk.xbias.su) from=54u to=58u
meas tran isup_pd avg i(vsup) from=20u to=22u
meas tran isup_on avg i(vsup) from=29u to=32u
let idd_pd_ua = -1e6*isup_pd
let idd_on_ma = -1000*isup_on
print su_min1 su_min2 su_min3 idd_pd_ua idd_on_ma
.endc
.end

wealdamp restart: a 10 us supply cut from the running state, then a 10 us ramp back
* supply ramp with the driver awake at gain 4 by 25 us; VDD falls to 0 over 1 us from 30 us, stays
* there 10 us and ramps back over 10 us from 41 us, with VCM and the pins' common mode (the chip's
* regulator and the adc reference going down together). VDDD stays up, so the control pins hold their
* levels through the cut. The restart counts from the ramp's start, as the startup row counts from
* the supply ramp: the last time the output common mode comes within 25 mV of VCM, or the
* differential output within 1 % of its value before the cut, whichever is later
.include spice/wealdamp.spice
.include spice/adc_load.spice
.include benches/pins.inc
.param pins_ramp=1 vddd_t0=1

* the measures read from t_back
.param t_cut=30u t_back=41u
vsup vsrc 0 pwl(0 0 10u {vdd} {t_cut} {vdd} {t_cut+1u} 0 {t_back} 0 {t_back+10u} {vdd})
rsup vsrc vdd 0.5
vref vcmsrc 0 pwl(0 0 10u {vdd/2} {t_cut} {vdd/2} {t_cut+1u} 0 {t_back} 0 {t_back+10u} {vdd/2})
rref vcmsrc vcm 100

* 0.1 v differential at the pins around vcm, 0.4 v at the outputs
vsp sp 0 pwl(0 0 10u {vdd/2+0.05} {t_cut} {vdd/2+0.05} {t_cut+1u} 0 {t_back} 0 {t_back+10u} {vdd/2+0.05})
vsn sn 0 pwl(0 0 10u {vdd/2-0.05} {t_cut} {vdd/2-0.05} {t_cut+1u} 0 {t_back} 0 {t_back+10u} {vdd/2-0.05})
rsp sp inp 100
rsn sn inn 100

xdut vdd 0 inp inn outp outn vcm s1 s2 s4 s8 pd s1b s2b s4b s8b pdb wealdamp
xload outp outn 0 adc_load

.control
save outp outn vcm vsup#branch
tran 10n 81u 0 20n
let vod = v(outp) - v(outn)
let cm_err = abs((v(outp) + v(outn))/2 - v(vcm))

* before the cut
meas tran vod_run avg vod from=25u to=30u
meas tran cm_run max cm_err from=25u to=30u
meas tran idd_run avg i(vsup) from=25u to=30u
let vocm_run_mv = 1000*cm_run
let idd_run_ma = -1000*idd_run

* after the ramp back
let dm_err = abs(vod - vod_run)
let dm_band = 0.01*abs(vod_run)
meas tran t_cm when cm_err=0.025 fall=last from=41u
meas tran t_dm when dm_err=$&dm_band fall=last from=41u
let t_late = (t_cm + t_dm)/2 + abs(t_cm - t_dm)/2
let t_restart_us = 1e6*(t_late - 41u)
meas tran idd_end avg i(vsup) from=76u to=81u
let idd_end_ma = -1000*idd_end
print vod_run vocm_run_mv idd_run_ma idd_end_ma
echo "t_restart_us = $&t_restart_us"
.endc
.end

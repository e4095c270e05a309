wealdamp input_seq: inputs held at 0 v through start-up, then raised to the bottom of their range
.include spice/wealdamp.spice
.include spice/adc_load.spice
.include benches/pins.inc
.param pins_ramp=1

vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 0.5
vref vcmsrc 0 pwl(0 0 10u {vdd/2})
rref vcmsrc vcm 100

* a sensor bridge that powers up late: 0 v until 30 us, then vcm - 0.2 v after a 10 us rise
vinp sp 0 pwl(0 0 30u 0 40u {vdd/2-0.2})
vinn sn 0 pwl(0 0 30u 0 40u {vdd/2-0.2})
rsp sp inp 100
rsn sn inn 100

xdut vdd 0 inp inn outp outn vcm s1 s2 s4 s8 pd s1b s2b s4b s8b pdb wealdamp
xload outp outn 0 adc_load

.tran 10n 80u 0 50n
.meas tran cm_at_30u find par('(v(outp)+v(outn))/2-v(vcm)') at=29u
.meas tran cm_max_held max par('(v(outp)+v(outn))/2') from=20u to=30u
.meas tran cm_min_held min par('(v(outp)+v(outn))/2') from=20u to=30u
.meas tran cm_pp_held_mv param='1000*(cm_max_held-cm_min_held)'
.meas tran cm_max_end max par('(v(outp)+v(outn))/2') from=60u to=80u
.meas tran cm_min_end min par('(v(outp)+v(outn))/2') from=60u to=80u
.meas tran cm_pp_end_mv param='1000*(cm_max_end-cm_min_end)'
.meas tran clp_max_end max v(xdut.xblk.clp) from=60u to=80u
.meas tran cm_err max par('abs((v(outp)+v(outn))/2-v(vcm))') from=60u to=80u
.meas tran vocm_err_mv param='1000*cm_err'
.end

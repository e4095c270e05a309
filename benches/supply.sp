wealdamp supply: supply current at idle after a supply ramp
.include spice/wealdamp.spice
.include spice/adc_load.spice
.include benches/pins.inc
.param pins_ramp=1

vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 0.5
vref vcmsrc 0 pwl(0 0 10u {vdd/2})
rref vcmsrc vcm 100
vinp sp 0 pwl(0 0 10u {vdd/2})
vinn sn 0 pwl(0 0 10u {vdd/2})
rsp sp inp 100
rsn sn inn 100

xdut vdd 0 inp inn outp outn vcm s1 s2 s4 s8 pd s1b s2b s4b s8b pdb wealdamp
xload outp outn 0 adc_load

.tran 10n 30u 0 50n
.meas tran isup avg i(vsup) from=20u to=30u
.meas tran idd_ma param='-1000*isup'
.end

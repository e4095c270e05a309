wealdamp thd: 1.6 vpp differential 10 khz output
.include spice/wealdamp.spice
.include spice/adc_load.spice
.options reltol=1e-5

vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 0.5
vref vcmsrc 0 pwl(0 0 10u {vdd/2})
rref vcmsrc vcm 100
vcmp cmp 0 pwl(0 0 10u {vdd/2})
vcmn cmn 0 pwl(0 0 10u {vdd/2})
vsigp sp cmp sin(0 0.1 10k 20u)
vsign sn cmn sin(0 -0.1 10k 20u)
rsp sp inp 100
rsn sn inn 100

xdut vdd 0 inp inn outp outn vcm wealdamp
xload outp outn 0 adc_load

* eight periods after start-up; the post script takes the last four, with maxstep T/1000
.control
tran 50n 820u 0 100n
let vdiff = v(outp)-v(outn)
wrdata thd_out.txt vdiff
.endc
.end

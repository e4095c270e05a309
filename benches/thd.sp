wealdamp thd: 1.6 vpp differential 10 khz output
.include spice/wealdamp.spice
.include spice/adc_load.spice
.include benches/pins.inc
.param pins_ramp=1
.options reltol=1e-5

vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 0.5
vref vcmsrc 0 pwl(0 0 10u {vdd/2})
rref vcmsrc vcm 100
* icm_shift moves the pins' common mode off vcm, over the input range of -0.2 to +0.5 v
.param icm_shift=0
vcmp cmp 0 pwl(0 0 10u {vdd/2+icm_shift})
vcmn cmn 0 pwl(0 0 10u {vdd/2+icm_shift})
vsigp sp cmp sin(0 {0.4/gexp} 10k 20u)
vsign sn cmn sin(0 {-0.4/gexp} 10k 20u)
rsp sp inp 100
rsn sn inn 100

xdut vdd 0 inp inn outp outn vcm s1 s2 s4 s8 pd s1b s2b s4b s8b pdb wealdamp
xload outp outn 0 adc_load

* eight periods after start-up; the post script takes the last four, with maxstep T/1000
.control
tran 50n 820u 0 100n
let vdiff = v(outp)-v(outn)
wrdata thd_out.txt vdiff
* the output load's M3 and M2 at the positive peak of outp, over the last four periods (DR8)
let load3_vsd = v(xdut.xblk.xota.xla) - v(outp)
let load2_vsd = v(vdd) - v(xdut.xblk.xota.xla)
meas tran outp_peak_v max v(outp) from=420u to=820u
meas tran load3_vsd_min min load3_vsd from=420u to=820u
meas tran load2_vsd_min min load2_vsd from=420u to=820u
.endc
.end

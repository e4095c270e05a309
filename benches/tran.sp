wealdamp tran: start-up from a supply ramp, then gain and output common mode
.include spice/wealdamp.spice
.include spice/adc_load.spice
.include benches/pins.inc
.param pins_ramp=1

* supply and vcm ramp together over 10 us, as from the chip's regulator and the adc reference
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 0.5
vref vcmsrc 0 pwl(0 0 10u {vdd/2})
rref vcmsrc vcm 100

* 100 khz from 20 us, 1.6 vpp differential at the outputs at every gain
* icm_shift moves the pins' common mode off vcm, over the input range of -0.2 to +0.5 v
.param icm_shift=0
vcmp cmp 0 pwl(0 0 10u {vdd/2+icm_shift})
vcmn cmn 0 pwl(0 0 10u {vdd/2+icm_shift})
vsigp sp cmp sin(0 {0.4/gexp} 100k 20u)
vsign sn cmn sin(0 {-0.4/gexp} 100k 20u)
rsp sp inp 100
rsn sn inn 100

xdut vdd 0 inp inn outp outn vcm s1 s2 s4 s8 pd s1b s2b s4b s8b pdb wealdamp
xload outp outn 0 adc_load

.tran 10n 60u 0 20n
.meas tran vin_sq integ par('(v(inp)-v(inn))*(v(inp)-v(inn))') from=40u to=60u
.meas tran vout_in integ par('(v(outp)-v(outn))*(v(inp)-v(inn))') from=40u to=60u
.meas tran gain param='-vout_in/vin_sq'
.meas tran gain_err_pct param='100*(gain/gexp - 1)'
.meas tran cm_err max par('abs((v(outp)+v(outn))/2-v(vcm))') from=20u to=60u
.meas tran vocm_err_mv param='1000*cm_err'
.meas tran t_start when par('abs((v(outp)+v(outn))/2-v(vcm))')=0.025 fall=last
.meas tran t_start_us param='1e6*t_start'
.end

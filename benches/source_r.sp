wealdamp source_r: differential input impedance and the gain from a source of rsrc a side, 1 kHz
.include spice/wealdamp.spice
.include spice/adc_load.spice
.include benches/pins.inc
.param pins_ramp=1 rsrc=100

* a transient from a supply ramp, not op and ac: at ss_cold and gain 1 the operating point
* fails to converge and ngspice's fallback leaves the bias core off
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 0.5
vref vcmsrc 0 pwl(0 0 10u {vdd/2})
rref vcmsrc vcm 100

* 1 khz from 20 us, a quarter of full scale at every gain
vcms cms 0 pwl(0 0 10u {vdd/2})
vsigp sp cms sin(0 {0.1/gset} 1k 20u)
vsign sn cms sin(0 {-0.1/gset} 1k 20u)
rsp sp mp {rsrc}
rsn sn mn {rsrc}

* ammeters: the current into each pin
vmp mp inp 0
vmn mn inn 0

xdut vdd 0 inp inn outp outn vcm s1 s2 s4 s8 pd s1b s2b s4b s8b pdb wealdamp
xload outp outn 0 adc_load

* one period, by correlation with the pins' and the source's differential voltage
.tran 0.5u 1.05m 0 0.5u
.meas tran vin_sq integ par('(v(inp)-v(inn))*(v(inp)-v(inn))') from=50u to=1.05m
.meas tran vin_iin integ par('(v(inp)-v(inn))*(i(vmp)-i(vmn))/2') from=50u to=1.05m
.meas tran vout_in integ par('(v(outp)-v(outn))*(v(inp)-v(inn))') from=50u to=1.05m
.meas tran vsrc_sq integ par('(v(sp)-v(sn))*(v(sp)-v(sn))') from=50u to=1.05m
.meas tran vout_src integ par('(v(outp)-v(outn))*(v(sp)-v(sn))') from=50u to=1.05m
.meas tran zin_kohm param='vin_sq/vin_iin/1000'
.meas tran gain_pins param='-vout_in/vin_sq'
.meas tran gain_src param='-vout_src/vsrc_sq'
.end

wealdamp fbnet_gain: closed-loop gain of the whole circuit with the drawn fbnet, from the pins to the outputs
.include spice/wealdamp.spice
.include spice/adc_load.spice
.include benches/pins.inc
* fbnet is this configuration's cell (its extracted netlist); the other leaves are not: their
* schematic netlists come in from build/xschem (make netlist)
.include build/xschem/bias.sub.spice
.include build/xschem/ota.sub.spice
.include build/xschem/cmfb_amp.sub.spice
.include build/xschem/cm_sense.sub.spice
.include build/xschem/gain_drv.sub.spice
.include build/xschem/boost.sub.spice
.include build/xschem/pd_drv.sub.spice
.param pins_ramp=1

* supply and vcm ramp together over 10 us, as from the chip's regulator and the adc reference
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 0.5
vref vcmsrc 0 pwl(0 0 10u {vdd/2})
rref vcmsrc vcm 100

* 100 khz from 20 us, 1.6 vpp differential at the outputs at every gain, the pins about vcm
* through 100 ohm a side
vcmp cmp 0 pwl(0 0 10u {vdd/2})
vcmn cmn 0 pwl(0 0 10u {vdd/2})
vsigp sp cmp sin(0 {0.4/gexp} 100k 20u)
vsign sn cmn sin(0 {-0.4/gexp} 100k 20u)
rsp sp inp 100
rsn sn inn 100

xdut vdd 0 inp inn outp outn vcm s1 s2 s4 s8 pd s1b s2b s4b s8b pdb wealdamp
xload outp outn 0 adc_load

.save v(inp) v(inn) v(outp) v(outn) v(vcm)
.tran 10n 60u 0 20n
* the gain: the outputs' projection on the pins' differential signal over two periods, after
* 20 us of settling from the signal's start
.meas tran vin_sq integ par('(v(inp)-v(inn))*(v(inp)-v(inn))') from=40u to=60u
.meas tran vout_in integ par('(v(outp)-v(outn))*(v(inp)-v(inn))') from=40u to=60u
.meas tran gain param='-vout_in/vin_sq'
.meas tran gain_err_pct param='100*(gain/gexp - 1)'
.meas tran cm_err max par('abs((v(outp)+v(outn))/2-v(vcm))') from=20u to=60u
.meas tran vocm_err_mv param='1000*cm_err'
.end

wealdamp offset: input-referred offset at the pins, one mismatch sample a run
.include spice/wealdamp.spice
.include spice/adc_load.spice
.include benches/pins.inc

vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
vref vcmsrc 0 {vdd/2}
rref vcmsrc vcm 100
vinp sp 0 {vdd/2}
vinn sn 0 {vdd/2}
rsp sp inp 100
rsn sn inn 100

xdut vdd 0 inp inn outp outn vcm s1 s2 s4 s8 pd s1b s2b s4b s8b pdb wealdamp
xload outp outn 0 adc_load

* the supply ramp that gives the operating point (optran) integrates with gear: with trapezoidal steps
* the extracted leaves' capacitors rang on at its end in one mismatch sample of 50 at ss_cold, and
* newton's fallback took that moving state (0.25 or 0.89 mA against 0.43 mA from a true ramp);
* no analysis here is a transient, so nothing else moves
.options method=gear
.control
* every operating point comes from a 10 us supply ramp, as at power-up, and the supply current must
* show the bias on
optran 0 0 0 100n 40u 10u
op
let vocm_err_mv = 1000*((v(outp)+v(outn))/2 - v(vcm))
let tail_v = v(xdut.xblk.xota.tail)
let idd_ma = -1000*i(vsup)
print vocm_err_mv tail_v idd_ma
if abs(vocm_err_mv) < 50 & tail_v > 0.03 & tail_v < 1.2 & idd_ma > 0.3
  * at gain 4, the row's, outputs = -4 (pins + offset): the offset is what the outputs say less what the pins carry
  let vos_mv = -1000*((v(outp)-v(outn))/4 + v(inp)-v(inn))
  print vos_mv
else
  echo operating point outside its window: no figures
end
.endc
.end

wealdamp noise: input-referred noise at the pins
.include spice/wealdamp.spice
.include spice/adc_load.spice
.include benches/pins.inc

vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
vref vcmsrc 0 {vdd/2}
rref vcmsrc vcm 100
vinp sp 0 dc {vdd/2} ac 0.5
vinn sn 0 dc {vdd/2} ac -0.5
* source resistors kept out of the noise, so that the figure is the driver's own
rsp sp inp 100 noisy=0
rsn sn inn 100 noisy=0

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
  ac dec 1 1k 100k
  let gpin = abs((v(outp)-v(outn))/(v(inp)-v(inn)))
  let g1k = gpin[0]
  let g100k = gpin[2]
  noise v(outp,outn) vinp dec 1 1k 100k 1
  setplot noise1
  let vn_1k_nv = 1e9*onoise_spectrum[0]/ac1.g1k
  let vn_100k_nv = 1e9*onoise_spectrum[2]/ac1.g100k
  print vn_100k_nv vn_1k_nv
  set filetype=ascii
  write noise_parts.raw
  * the datasheet's curve only, after the figures: 20 points a decade, the same pin gain
  ac dec 20 100 10meg
  let gfine = abs((v(outp)-v(outn))/(v(inp)-v(inn)))
  noise v(outp,outn) vinp dec 20 100 10meg
  setplot noise3
  let vn_nv_rthz = 1e9*onoise_spectrum/ac2.gfine
  wrdata noise_density.txt vn_nv_rthz
else
  echo operating point outside its window: no figures
end
.endc
.end

wealdamp gain_step: gain changes under a signal, 4 to 1, 1 to 8 and 8 to 1, make before break
.include spice/wealdamp.spice
.include spice/adc_load.spice

vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
vref vcmsrc 0 {vdd/2}
rref vcmsrc vcm 100

* 0.1 v differential at vcm through 100 ohm: 0.4, 0.1 and 0.8 v differential at gains 4, 1 and 8
vsp sp 0 {vdd/2+0.05}
vsn sn 0 {vdd/2-0.05}
rsp sp inp 100
rsn sn inn 100

* gain pins and their complements from VDDD (vddd, the corner's vdd) through 1 kohm, 1 ns edges: the
* new path's pin rises one 20 ns clock before the old one falls; 4 to 1 at t1, 1 to 8 at t2, 8 to 1 at
* t3 (the post's edges and windows, and the meas below, follow them); 8 to 1 closes the 2 pF lead of
* the gain-1 path with the output 0.8 V away. Each complement is its pin's inverse, edge for edge
.param t1=1u t2=4u t3=7u clock=20n edge=1n vddd={vdd}
vsel1 sel1 0 pwl(0 0 {t1} 0 {t1+edge} {vddd} {t2+clock} {vddd} {t2+clock+edge} 0 {t3} 0 {t3+edge} {vddd})
vsel2 sel2 0 0
vsel4 sel4 0 pwl(0 {vddd} {t1+clock} {vddd} {t1+clock+edge} 0)
vsel8 sel8 0 pwl(0 0 {t2} 0 {t2+edge} {vddd} {t3+clock} {vddd} {t3+clock+edge} 0)
vsel1b sel1b 0 pwl(0 {vddd} {t1} {vddd} {t1+edge} 0 {t2+clock} 0 {t2+clock+edge} {vddd} {t3} {vddd} {t3+edge} 0)
vsel2b sel2b 0 {vddd}
vsel4b sel4b 0 pwl(0 0 {t1+clock} 0 {t1+clock+edge} {vddd})
vsel8b sel8b 0 pwl(0 {vddd} {t2} {vddd} {t2+edge} 0 {t3+clock} 0 {t3+clock+edge} {vddd})
rsel1 sel1 s1 1k
rsel2 sel2 s2 1k
rsel4 sel4 s4 1k
rsel8 sel8 s8 1k
rsel1b sel1b s1b 1k
rsel2b sel2b s2b 1k
rsel4b sel4b s4b 1k
rsel8b sel8b s8b 1k
* the power-down pin held low through 1 kohm, its complement high
vpd pdsrc 0 0
rpd pdsrc pd 1k
vpdb pdbsrc 0 {vddd}
rpdb pdbsrc pdb 1k

xdut vdd 0 inp inn outp outn vcm s1 s2 s4 s8 pd s1b s2b s4b s8b pdb wealdamp
xload outp outn 0 adc_load

* the band at gain 1 is 0.1 mV: reltol 1e-5; a 1 ns step reads every settling time within 0.03 ns of a
* 0.2 ns step at the four corners, in a quarter of the time
.options reltol=1e-5
.control
set wr_singlescale
* every operating point comes from a 10 us supply ramp, as at power-up, and the supply current must
* show the bias on
optran 0 0 0 100n 40u 10u
op
let vocm_err_mv = 1000*((v(outp)+v(outn))/2 - v(vcm))
let tail_v = v(xdut.xblk.xota.tail)
let idd_ma = -1000*i(vsup)
print vocm_err_mv tail_v idd_ma
if abs(vocm_err_mv) < 50 & tail_v > 0.03 & tail_v < 1.2 & idd_ma > 0.3
  save outp outn vcm
  tran 1n 10u 0 1n
  let vod = v(outp) - v(outn)
  let vocm_abs = abs((v(outp) + v(outn))/2 - v(vcm))

  * output common mode from vcm, each change to the end of its window
  meas tran to1_cm max vocm_abs from=1u to=4u
  meas tran to8_cm max vocm_abs from=4u to=7u
  meas tran back1_cm max vocm_abs from=7u to=10u
  let to1_vocm_peak_mv = 1000*to1_cm
  let to8_vocm_peak_mv = 1000*to8_cm
  let back1_vocm_peak_mv = 1000*back1_cm
  print to1_vocm_peak_mv to8_vocm_peak_mv back1_vocm_peak_mv
  wrdata gain_step_trace.txt vod
else
  echo operating point outside its window: no trace
end
.endc
.end

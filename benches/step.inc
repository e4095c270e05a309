* the closed loop's step, both directions: the including deck sets vstep and includes
* spice/wealdamp.spice and spice/adc_load.spice

.include benches/pins.inc

vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
vref vcmsrc 0 {vdd/2}
rref vcmsrc vcm 100

* vstep differential at the sources, through 100 ohm with 1 ns edges: -vstep/2 until tup,
* +vstep/2 until tdown, -vstep/2 after
.param tup=0.5u tdown=2u tend=3.5u edge=1n
vsp sp 0 pwl(0 {vdd/2-vstep/4} {tup} {vdd/2-vstep/4} {tup+edge} {vdd/2+vstep/4} {tdown} {vdd/2+vstep/4} {tdown+edge} {vdd/2-vstep/4})
vsn sn 0 pwl(0 {vdd/2+vstep/4} {tup} {vdd/2+vstep/4} {tup+edge} {vdd/2-vstep/4} {tdown} {vdd/2-vstep/4} {tdown+edge} {vdd/2+vstep/4})
rsp sp inp 100
rsn sn inn 100

xdut vdd 0 inp inn outp outn vcm s1 s2 s4 s8 pd s1b s2b s4b s8b pdb wealdamp
xload outp outn 0 adc_load

* the 0.5 mV band is near ngspice's default tolerances: reltol 1e-5 and a 50 ps step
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
  tran 0.05n 3.5u 0 0.05n
  let vod = v(outp) - v(outn)
  let cm = (v(outp) + v(outn))/2 - v(vcm)
  * the top sources' M3: source-drain voltage through the steps
  let m3a_vsd = v(xdut.xblk.xota.xta) - v(xdut.xblk.xota.fa)
  let m3b_vsd = v(xdut.xblk.xota.xtb) - v(xdut.xblk.xota.fb)
  meas tran m3a_vsd_min min m3a_vsd from=0.5u to=3.5u
  meas tran m3b_vsd_min min m3b_vsd from=0.5u to=3.5u
  * the start-up detector's output, which must stay low through the common-mode excursion
  meas tran clp_max max v(xdut.xblk.clp) from=0.5u to=3.5u
  wrdata step_trace.txt vod cm
else
  echo operating point outside its window: no trace
end
.endc

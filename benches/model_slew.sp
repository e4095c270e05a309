wealdamp model_slew: the ota's large-signal step with its own bias and cm loop, both directions
.include spice/wealdamp.spice
.include spice/adc_load.spice
.include benches/pins.inc

* the blocks of wealdamp; the feedback network closes the loop at dc only, so the pair's
* gates see the closed loop's first error, (1 - beta) of the step at the pins, and the
* outputs slew open loop
xpd vdd 0 pd pdb pdn pdx pd_drv
xbias vdd 0 ibn ibp ibc pdn pdx bias
xota vdd 0 vip vin vop von cmc clp ibn ibp pdn pdx ota
xcmfb vdd 0 vcms vcm cmc clp ibc pdn pdx cmfb_amp
xsense vop von vcms 0 cm_sense
xsel vdd 0 s1 s2 s4 s8 s1b s2b s4b s8b pdn s1n s1p s2n s2p s4n s4p s8n s8p gain_drv
xfb inp inn vip vin fop fon vdd 0 s1n s1p s2n s2p s4n s4p s8n s8p fbnet
xboost vdd 0 vop von ibn s1n s2n boost
xload vop von 0 adc_load
xwires vip vin vop von cmc clp 0 wires
xbwires ibn ibp ibc 0 bias_wires

vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
vref vcmsrc 0 {vdd/2}
rref vcmsrc vcm 100

* 10 h and 1 uf: over the 2 us run the loop passes under 0.1 uA and moves fop under 0.1 mV, so the
* outputs slew open loop; a 1 f capacitor is 1e10 S at a 0.1 ns step and cost the outputs their precision
lfp vop fop 10
lfn von fon 10
cfp fop 0 1u
cfn fon 0 1u

* the model step's own size, 0.125 V differential at the sources through 100 ohm with 1 ns
* edges, held 150 ns: up at t1, down at t2; the pins sit 0.125 V apart at dc so that the
* outputs start 0.5 V apart and swing about their common mode, clear of both rails
.param vstep=0.125 vpark=0.125 t1=0.2u t2=1.2u hold=150n edge=1n
.param vp0={vdd/2-vpark/2} vp1={vdd/2-vpark/2+vstep/2} vp2={vdd/2-vpark/2-vstep/2}
.param vn0={vdd/2+vpark/2} vn1={vdd/2+vpark/2-vstep/2} vn2={vdd/2+vpark/2+vstep/2}
vsp sp 0 pwl(0 {vp0} {t1} {vp0} {t1+edge} {vp1} {t1+hold} {vp1} {t1+hold+edge} {vp0} {t2} {vp0} {t2+edge} {vp2} {t2+hold} {vp2} {t2+hold+edge} {vp0})
vsn sn 0 pwl(0 {vn0} {t1} {vn0} {t1+edge} {vn1} {t1+hold} {vn1} {t1+hold+edge} {vn0} {t2} {vn0} {t2+edge} {vn2} {t2+hold} {vn2} {t2+hold+edge} {vn0})
rsp sp inp 100
rsn sn inn 100

.control
* newton first: the loop break (lfp, lfn: 10 H from each output to its feedback node fop, fon; cfp, cfn:
* 1 uF from there to ground) closes the loop at dc only, and a supply ramp would see it open for far longer
* than the ramp; failing newton the ramp's end is its start, and the supply current must show the bias on
optran 1 1 1 100n 40u 10u
op
let vocm_err_mv = 1000*((v(vop)+v(von))/2 - v(vcm))
let tail_v = v(xota.tail)
let idd_ma = -1000*i(vsup)
print vocm_err_mv tail_v idd_ma
if abs(vocm_err_mv) < 50 & tail_v > 0.03 & tail_v < 1.2 & idd_ma > 0.3
  tran 0.1n 2u 0 0.1n
  let vod = v(vop) - v(von)
  meas tran vod_start find vod at=0.2u
  meas tran vod_peak max vod from=0.2u to=2u
  meas tran vod_trough min vod from=0.2u to=2u
  * the slewing rate once the first-stage nodes have settled into it, 60 to 140 ns after each edge
  meas tran up_a find vod at=0.26u
  meas tran up_b find vod at=0.34u
  meas tran down_a find vod at=1.26u
  meas tran down_b find vod at=1.34u
  let sr_up_vus = (up_a - up_b)/80e-9/1e6
  let sr_down_vus = (down_b - down_a)/80e-9/1e6
  * how far the output still moves once the step is taken away: the fold nodes' recovery
  meas tran up_end find vod at=0.351u
  meas tran up_rest find vod at=0.8u
  meas tran down_end find vod at=1.351u
  meas tran down_rest find vod at=1.8u
  let cont_up_mv = 1000*(up_end - up_rest)
  let cont_down_mv = 1000*(down_rest - down_end)
  print vod_start vod_peak vod_trough sr_up_vus sr_down_vus cont_up_mv cont_down_mv
else
  echo operating point outside its window: no figures
end
.endc
.end

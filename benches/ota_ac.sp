wealdamp ota_ac: open-loop gain of the ota with its own bias and cm loop
.include spice/wealdamp.spice
.include spice/adc_load.spice
.include benches/pins.inc

* the blocks of wealdamp; the feedback network closes the loop at dc only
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
vinp sp 0 {vdd/2}
vinn sn 0 {vdd/2}
rsp sp inp 100
rsn sn inn 100

* 1 mega-henry and 1 f open the differential loop above a millihertz; the dc bias is the closed loop's
lfp vop fop 1e6
lfn von fon 1e6
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
cacp acp fop 1
cacn acn fon 1

.control
* newton first: the 1 MH loop break makes a supply ramp an open loop for far longer than any ramp;
* failing newton the ramp's end is its start, and the supply current must show the bias on
optran 1 1 1 100n 40u 10u
op
let vocm_err_mv = 1000*((v(vop)+v(von))/2 - v(vcm))
let tail_v = v(xota.tail)
let idd_ma = -1000*i(vsup)
print vocm_err_mv tail_v idd_ma
if abs(vocm_err_mv) < 50 & tail_v > 0.03 & tail_v < 1.2 & idd_ma > 0.3
  ac dec 20 0.1 1g
  let a = (v(vop)-v(von))/(v(vip)-v(vin))
  let adb = db(a)
  let aph = 180/pi*cph(a)
  meas ac a0_db find adb at=1
  meas ac a1k_db find adb at=1e3
  * gbw as |a| x f at 1 mhz, in the -20 db/decade region; gm1 as 2 pi gbw cc with cc at its nominal 5 pf
  meas ac a1m find adb at=1e6
  let gbw_mhz = 10^(a1m/20)
  let gm1_ms = 1e3*2*pi*gbw_mhz*1e6*5e-12
  meas ac p2 when aph=-135
  let p2_mhz = p2/1e6
  print a0_db a1k_db gbw_mhz p2_mhz gm1_ms
else
  echo operating point outside its window: no figures
end
.endc
.end

* wealdamp with its loops broken at the ota outputs for tian's injection
* the including deck sets inj_phase: 180 measures the differential loop, 0 the common-mode loop

xpd vdd 0 pd pdb pdn pdx pd_drv
xbias vdd 0 ibn ibp ibc pdn pdx bias
xota vdd 0 vip vin op on cmc clp ibn ibp pdn pdx ota
xcmfb vdd 0 vcms vcm cmc clp ibc pdn pdx cmfb_amp
xsense outp outn vcms 0 cm_sense
xsel vdd 0 s1 s2 s4 s8 s1b s2b s4b s8b pdn s1n s1p s2n s2p s4n s4p s8n s8p gain_drv
xfb inp inn vip vin outp outn vdd 0 s1n s1p s2n s2p s4n s4p s8n s8p fbnet
xboost vdd 0 op on ibn s1n s2n boost
xload outp outn 0 adc_load
xwires vip vin outp outn cmc clp 0 wires
xbwires ibn ibp ibc 0 bias_wires

.include benches/pins.inc
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
vref vcmsrc 0 {vdd/2}
rref vcmsrc vcm 100
vinp sp 0 {vdd/2}
vinn sn 0 {vdd/2}
rsp sp inp 100
rsn sn inn 100

vinjp outp op dc 0 ac 0
vinjn outn on dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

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
let tail_v = v(xota.tail)
let idd_ma = -1000*i(vsup)
print vocm_err_mv tail_v idd_ma
if abs(vocm_err_mv) < 50 & tail_v > 0.03 & tail_v < 1.2 & idd_ma > 0.3
  * voltage injection
  alter @vinjp[acmag] = 0.5
  alter @vinjn[acmag] = 0.5
  alter @vinjn[acphase] = $inj_phase
  ac dec 40 1k 1g
  let sign = cos($inj_phase*pi/180)
  let tv = -(v(op) + sign*v(on))/(v(outp) + sign*v(outn))

  * current injection
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 0.5
  alter @iinjn[acmag] = 0.5
  alter @iinjn[acphase] = $inj_phase
  ac dec 40 1k 1g
  let sign = cos($inj_phase*pi/180)
  let returned = -(vinjp#branch + sign*vinjn#branch)
  let ti = -returned/(returned + 1)
  let tv = ac1.tv

  * middlebrook's combination of the two
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  wrdata loop_gain.txt tdb tph
  meas ac t_dc_db find tdb at=1k
  meas ac ugf when tdb=0
  meas ac phase_ugf find tph when tdb=0
  let pm_deg = 180 + phase_ugf
  let ugf_mhz = ugf/1e6
  print t_dc_db ugf_mhz pm_deg
  let f180 = -1
  meas ac f180 when tph=-180
  if f180 > 0
    meas ac t180_db find tdb at=f180
    let gm_db = -t180_db
    print gm_db
  else
    echo no phase crossing below 1 ghz: gain margin not printed
  end
else
  echo operating point outside its window: no figures
end
.endc

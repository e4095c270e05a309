wealdamp sw_step: each low-voltage super-wilson of the ota answers a step of its input current, seen at its nodes
.include spice/wealdamp.spice
.include spice/adc_load.spice
.include benches/pins.inc

xpd vdd 0 pd pdb pdn pdx pd_drv
xbias vdd 0 ibn ibp ibc pdn pdx bias
xota vdd 0 vip vin outp outn cmc clp ibn ibp pdn pdx ota
xcmfb vdd 0 vcms vcm cmc clp ibc pdn pdx cmfb_amp
xsense outp outn vcms 0 cm_sense
xsel vdd 0 s1 s2 s4 s8 s1b s2b s4b s8b pdn s1n s1p s2n s2p s4n s4p s8n s8p gain_drv
xfb inp inn vip vin outp outn vdd 0 s1n s1p s2n s2p s4n s4p s8n s8p fbnet
xboost vdd 0 outp outn ibn s1n s2n boost
xload outp outn 0 adc_load
xwires vip vin outp outn cmc clp 0 wires
xbwires ibn ibp ibc 0 bias_wires

vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
vref vcmsrc 0 {vdd/2}
rref vcmsrc vcm 100
vinp sp 0 {vdd/2}
vinn sn 0 {vdd/2}
rsp sp inp 100
rsn sn inn 100

* 1 v steps through 1 mohm with 1 ns edges: both bias inputs carry 1 uA (10 %) more from 2 us
vkn kn 0 pwl(0 {vdd/2} 2u {vdd/2} 2.001u {vdd/2-1})
rkn kn ibn 1meg
vkp kp 0 pwl(0 {vdd/2} 2u {vdd/2} 2.001u {vdd/2+1})
rkp kp ibp 1meg

.control
* node voltages only: extraction renumbers devices, so the mirrors' own loops are seen at their
* nodes G (the M1/M2 gates, which set the copied current) and A (the M3 gate); side a of each
save v(xota.gta) v(xota.ata) v(xota.gsa) v(xota.asa) v(xota.gla) v(xota.ala)
tran 2n 10u 0 5n
foreach node gta ata gsa asa gla ala
  meas tran {$node}_v0 find v(xota.{$node}) at=1.9u
  meas tran {$node}_v1 find v(xota.{$node}) at=9.9u
  meas tran {$node}_vmax max v(xota.{$node}) from=2u to=9.9u
  meas tran {$node}_vmin min v(xota.{$node}) from=2u to=9.9u
  let n0 = {$node}_v0
  let n1 = {$node}_v1
  let nmax = {$node}_vmax
  let nmin = {$node}_vmin
  * overshoot in the direction of the step, as a share of the step
  if n1 > n0
    let ov = 100*(nmax-n1)/(n1-n0)
  else
    let ov = 100*(nmin-n1)/(n1-n0)
  end
  let step_mv = 1000*(n1-n0)
  echo {$node}_step_mv = $&step_mv
  echo {$node}_overshoot_pct = $&ov
end
.endc
.end

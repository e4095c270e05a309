wealdamp sw_step: each low-voltage super-wilson of the ota answers a step of its input current
.include spice/adc_load.spice

xbias vdd 0 ibn ibp ibc bias
xota vdd 0 vip vin outp outn cmc clp ibn ibp ota
xcmfb vdd 0 vcms vcm cmc clp ibc cmfb_amp
xsense outp outn vcms 0 cm_sense
xfb inp inn vip vin outp outn 0 fbnet
xload outp outn 0 adc_load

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
save @m.xota.xmta3.msky130_fd_pr__pfet_01v8[id] @m.xota.xmsa3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xota.xmla3.msky130_fd_pr__pfet_01v8[id]
tran 2n 10u 0 5n
meas tran top0 find @m.xota.xmta3.msky130_fd_pr__pfet_01v8[id] at=1.9u
meas tran top1 find @m.xota.xmta3.msky130_fd_pr__pfet_01v8[id] at=9.9u
meas tran toppk max @m.xota.xmta3.msky130_fd_pr__pfet_01v8[id] from=2u to=9.9u
meas tran topmin min @m.xota.xmta3.msky130_fd_pr__pfet_01v8[id] from=2u to=9.9u
meas tran sink0 find @m.xota.xmsa3.msky130_fd_pr__nfet_01v8_lvt[id] at=1.9u
meas tran sink1 find @m.xota.xmsa3.msky130_fd_pr__nfet_01v8_lvt[id] at=9.9u
meas tran sinkpk max @m.xota.xmsa3.msky130_fd_pr__nfet_01v8_lvt[id] from=2u to=9.9u
meas tran sinkmin min @m.xota.xmsa3.msky130_fd_pr__nfet_01v8_lvt[id] from=2u to=9.9u
meas tran load0 find @m.xota.xmla3.msky130_fd_pr__pfet_01v8[id] at=1.9u
meas tran load1 find @m.xota.xmla3.msky130_fd_pr__pfet_01v8[id] at=9.9u
meas tran loadpk max @m.xota.xmla3.msky130_fd_pr__pfet_01v8[id] from=2u to=9.9u
meas tran loadmin min @m.xota.xmla3.msky130_fd_pr__pfet_01v8[id] from=2u to=9.9u
* overshoot in the direction of the step, as a share of the step
let top_overshoot_pct = 100*(top1 > top0 ? (toppk-top1)/(top1-top0) : (topmin-top1)/(top1-top0))
let sink_overshoot_pct = 100*(sink1 > sink0 ? (sinkpk-sink1)/(sink1-sink0) : (sinkmin-sink1)/(sink1-sink0))
let load_overshoot_pct = 100*(load1 > load0 ? (loadpk-load1)/(load1-load0) : (loadmin-load1)/(load1-load0))
print top_overshoot_pct sink_overshoot_pct load_overshoot_pct
.endc
.end

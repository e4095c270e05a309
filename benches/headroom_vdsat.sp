wealdamp headroom_vdsat: margin over vdsat of every current source, schematic only (device names)
.include spice/wealdamp.spice
.include spice/adc_load.spice
.include benches/pins.inc

* the pins at the bottom of their input range; run at ss_cold for the record of the design review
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
.param icm_shift=-0.2
vinp sp 0 {vdd/2+icm_shift}
vinn sn 0 {vdd/2+icm_shift}
rsp sp inp 100
rsn sn inn 100

.control
op
let vocm_err_mv = 1000*((v(outp)+v(outn))/2 - v(vcm))
let fold_v = v(xota.fa)
let first_stage_v = v(xota.o1a)
let vcasp_v = v(xota.vcasp)
let top_node_a_v = v(xota.ata)
let ibn_v = v(ibn)
let ibp_vsd = v(vdd) - v(ibp)
let ibc_vsd = v(vdd) - v(ibc)
print vocm_err_mv fold_v first_stage_v vcasp_v top_node_a_v ibn_v ibp_vsd ibc_vsd

* each current source and mirror device of side a: |vds| and its margin over vdsat
foreach dev xmsa2 xmsa3 xmtai xmtaa xmtag xmcbi xmlai xmlaa xmlag xmndp
  let vds = abs(@m.xota.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds])
  let margin = vds - abs(@m.xota.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo {$dev}_vds = $&vds
  echo {$dev}_margin = $&margin
end
foreach dev xmta2 xmta3 xmcsa xmla2 xmla3 xmsai xmsaa xmsag xmptf xmpdr
  let vds = abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8[vds])
  let margin = vds - abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  echo {$dev}_vds = $&vds
  echo {$dev}_margin = $&margin
end
let tail_vds = abs(@m.xota.xmtail.msky130_fd_pr__nfet_01v8[vds])
let tail_margin = tail_vds - abs(@m.xota.xmtail.msky130_fd_pr__nfet_01v8[vdsat])
let cmfb_tail_vds = abs(@m.xcmfb.xmt.msky130_fd_pr__nfet_01v8[vds])
let cmfb_tail_margin = cmfb_tail_vds - abs(@m.xcmfb.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let cmfb_pair_vds = abs(@m.xcmfb.xmpa.msky130_fd_pr__nfet_01v8_lvt[vds])
let cmfb_pair_margin = cmfb_pair_vds - abs(@m.xcmfb.xmpa.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print tail_vds tail_margin cmfb_tail_vds cmfb_tail_margin cmfb_pair_vds cmfb_pair_margin
.endc
.end

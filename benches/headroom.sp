wealdamp headroom: operating point of every current source, with its margin over vdsat
.include spice/adc_load.spice

* the pins at the bottom of their input range; run at ss_cold for the record of the design review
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
let tail_vds = v(xota.tail) - 0
let tail_margin = tail_vds - abs(@m.xota.xmtail.msky130_fd_pr__nfet_01v8[vdsat])
print tail_vds tail_margin
let top_in_a_vds = v(xota.bta) - v(xota.sta)
let top_in_a_margin = top_in_a_vds - abs(@m.xota.xmtai.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print top_in_a_vds top_in_a_margin
let top_iba_a_vds = v(xota.ata) - 0
let top_iba_a_margin = top_iba_a_vds - abs(@m.xota.xmtaa.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print top_iba_a_vds top_iba_a_margin
let top_ibg_a_vds = v(xota.gta) - 0
let top_ibg_a_margin = top_ibg_a_vds - abs(@m.xota.xmtag.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print top_ibg_a_vds top_ibg_a_margin
let casc_bias_vds = v(xota.vcasp) - 0
let casc_bias_margin = casc_bias_vds - abs(@m.xota.xmcbi.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print casc_bias_vds casc_bias_margin
let load_in_a_vds = v(xota.bla) - 0
let load_in_a_margin = load_in_a_vds - abs(@m.xota.xmlai.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print load_in_a_vds load_in_a_margin
let load_iba_a_vds = v(xota.ala) - 0
let load_iba_a_margin = load_iba_a_vds - abs(@m.xota.xmlaa.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print load_iba_a_vds load_iba_a_margin
let load_ibg_a_vds = v(xota.gla) - 0
let load_ibg_a_margin = load_ibg_a_vds - abs(@m.xota.xmlag.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print load_ibg_a_vds load_ibg_a_margin
let ref_sink_vds = v(xota.pdref) - 0
let ref_sink_margin = ref_sink_vds - abs(@m.xota.xmndp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print ref_sink_vds ref_sink_margin
let sink_in_a_vds = v(xota.ssa) - v(xota.bsa)
let sink_in_a_margin = sink_in_a_vds - abs(@m.xota.xmsai.msky130_fd_pr__pfet_01v8[vdsat])
print sink_in_a_vds sink_in_a_margin
let sink_iba_a_vds = v(vdd) - v(xota.asa)
let sink_iba_a_margin = sink_iba_a_vds - abs(@m.xota.xmsaa.msky130_fd_pr__pfet_01v8[vdsat])
print sink_iba_a_vds sink_iba_a_margin
let sink_ibg_a_vds = v(vdd) - v(xota.gsa)
let sink_ibg_a_margin = sink_ibg_a_vds - abs(@m.xota.xmsag.msky130_fd_pr__pfet_01v8[vdsat])
print sink_ibg_a_vds sink_ibg_a_margin
let tail_ref_feed_vds = v(vdd) - v(xota.ntref)
let tail_ref_feed_margin = tail_ref_feed_vds - abs(@m.xota.xmptf.msky130_fd_pr__pfet_01v8[vdsat])
print tail_ref_feed_vds tail_ref_feed_margin
let top_ref_feed_vds = v(vdd) - v(xota.ndref)
let top_ref_feed_margin = top_ref_feed_vds - abs(@m.xota.xmpdr.msky130_fd_pr__pfet_01v8[vdsat])
print top_ref_feed_vds top_ref_feed_margin
let top_m2_a_vds = v(vdd) - v(xota.xta)
let top_m2_a_margin = top_m2_a_vds - abs(@m.xota.xmta2.msky130_fd_pr__pfet_01v8[vdsat])
print top_m2_a_vds top_m2_a_margin
let top_m3_a_vds = v(xota.xta) - v(xota.fa)
let top_m3_a_margin = top_m3_a_vds - abs(@m.xota.xmta3.msky130_fd_pr__pfet_01v8[vdsat])
print top_m3_a_vds top_m3_a_margin
let cascode_a_vds = v(xota.fa) - v(xota.o1a)
let cascode_a_margin = cascode_a_vds - abs(@m.xota.xmcsa.msky130_fd_pr__pfet_01v8[vdsat])
print cascode_a_vds cascode_a_margin
let sink_m2_a_vds = v(xota.xsa) - 0
let sink_m2_a_margin = sink_m2_a_vds - abs(@m.xota.xmsa2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print sink_m2_a_vds sink_m2_a_margin
let sink_m3_a_vds = v(xota.o1a) - v(xota.xsa)
let sink_m3_a_margin = sink_m3_a_vds - abs(@m.xota.xmsa3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print sink_m3_a_vds sink_m3_a_margin
let load_m2_a_vds = v(vdd) - v(xota.xla)
let load_m2_a_margin = load_m2_a_vds - abs(@m.xota.xmla2.msky130_fd_pr__pfet_01v8[vdsat])
print load_m2_a_vds load_m2_a_margin
let load_m3_a_vds = v(xota.xla) - v(outp)
let load_m3_a_margin = load_m3_a_vds - abs(@m.xota.xmla3.msky130_fd_pr__pfet_01v8[vdsat])
print load_m3_a_vds load_m3_a_margin
let cmfb_tail_vds = v(xcmfb.tc) - 0
let cmfb_tail_margin = cmfb_tail_vds - abs(@m.xcmfb.xmt.msky130_fd_pr__nfet_01v8[vdsat])
print cmfb_tail_vds cmfb_tail_margin
let cmfb_pair_a_vds = v(cmc) - v(xcmfb.tc)
let cmfb_pair_a_margin = cmfb_pair_a_vds - abs(@m.xcmfb.xmpa.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print cmfb_pair_a_vds cmfb_pair_a_margin
.endc
.end

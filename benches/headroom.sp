wealdamp headroom: operating point of every current source, as node voltages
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

* |vds| of each current source and mirror device of side a, from its nodes: extraction renumbers
* devices, so this runs on the drawn ota too; headroom_vdsat gives the schematic's margins over vdsat
let xmsa2_vds = v(xota.xsa)
let xmsa3_vds = v(xota.o1a) - v(xota.xsa)
let xmtai_vds = v(xota.bta) - v(xota.sta)
let xmtaa_vds = v(xota.ata)
let xmtag_vds = v(xota.gta)
let xmcbi_vds = v(xota.vcasp)
let xmlai_vds = v(xota.bla)
let xmlaa_vds = v(xota.ala)
let xmlag_vds = v(xota.gla)
let xmndp_vds = v(xota.pdref)
print xmsa2_vds xmsa3_vds xmtai_vds xmtaa_vds xmtag_vds xmcbi_vds xmlai_vds xmlaa_vds xmlag_vds xmndp_vds
let xmta2_vsd = v(vdd) - v(xota.xta)
let xmta3_vsd = v(xota.xta) - v(xota.fa)
let xmcsa_vsd = v(xota.fa) - v(xota.o1a)
let xmla2_vsd = v(vdd) - v(xota.xla)
let xmla3_vsd = v(xota.xla) - v(outp)
let xmsai_vsd = v(xota.ssa) - v(xota.bsa)
let xmsaa_vsd = v(vdd) - v(xota.asa)
let xmsag_vsd = v(vdd) - v(xota.gsa)
let xmptf_vsd = v(vdd) - v(xota.ntref)
let xmpdr_vsd = v(vdd) - v(xota.ndref)
print xmta2_vsd xmta3_vsd xmcsa_vsd xmla2_vsd xmla3_vsd xmsai_vsd xmsaa_vsd xmsag_vsd xmptf_vsd xmpdr_vsd
let tail_vds = v(xota.tail)
let cmfb_tail_vds = v(xcmfb.tc)
let cmfb_pair_vds = v(cmc) - v(xcmfb.tc)
print tail_vds cmfb_tail_vds cmfb_pair_vds
.endc
.end

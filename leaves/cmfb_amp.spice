.subckt cmfb_amp VDD VSS VCMS VCM CMC CLP IBC PDN PDX

* tail
* plain nfet diode for IBC, 10 uA at 1.25 uA/sq
XMTD IBC IBC VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
* 10 uA; the pair's sources at ~0.2 V at ss_cold leave it in saturation
XMT tc IBC VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1

* pair and diode loads
* lvt at IC ~ 0.9: gm ~ 100 uS a side, VGS ~0.6 V at ss_cold; two 4 um fingers each, drawn as a common-centroid quad
XMPA CMC VCMS tc VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2
XMPB dvcm VCM tc VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2
* CMC is the VCMS side's diode, wide (IC ~ 1) so that the pair keeps ~0.2 V at ss_cold; the CMC devices in the ota copy it x6
XMLA CMC CMC VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1
XMLB dvcm dvcm VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1

* start-up detector
* copies the VCM side (5 uA at balance, 10 uA with VCMS far below VCM) against 7.5 uA: CLP stays low in operation
XMCP CLP dvcm VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1
XMCN CLP IBC VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=3 nf=1
* takes only the excess, up to 2.5 uA: CLP is a diode node, so the clamps add no second integrator (the high-impedance form oscillated);
* W 1, the clamps 48x it: at 24x three of 50 mismatch samples stayed latched at VSS at gain 1, ss_cold (gain_mm)
XMDN CLP CLP VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1

* power-down: the diode loads' gates to VDD and the clamps' gate to VSS (IBC goes to VSS in bias);
* W 1 L 0.5 as in the ota
XMPDA CMC PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMPDB dvcm PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMPDC CLP PDX VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1

.ends

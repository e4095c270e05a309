.subckt fbnet INP INN VIP VIN VOP VON VDD VSS S1N S1P S2N S2P S4N S4P S8N S8P

* input resistors
* one unit of ~4.0 kohm (12.3 sq at 325 ohm/sq): 2.5 x 4kT Rin at the pins is 12.9 nV/rtHz at 27 C; 2.85 um wide for matching
XRINP INP rip VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRINN INN rin VSS sky130_fd_pr__res_high_po W=2.85 L=35.1

* matching switches, always on
* eight switch units (nfet 8 um, pfet 24 um a unit): 3.2 % of a unit at ss_cold with the summing node near 0.85 V, its worst (switch_ron);
* the lvt pair so that one of the two conducts over the whole 0.65 to 1.21 V of the summing node at 1.62 V
XMINP rip VDD VIN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 nf=8
XMIPP rip VSS VIN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=192 nf=16
XMINN rin VDD VIP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 nf=8
XMIPN rin VSS VIP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=192 nf=16

* gain 1 path
* one unit and eight switch units: the switch is the same fraction of its path as the matching switch is of Rin
XRF1P1 VOP f1p VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XMF1NP f1p S1N VIN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 nf=8
XMF1PP f1p S1P VIN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=192 nf=16
* lead capacitor across the units: cancels the summing node's pole (pair and switches, ~2 pF, with Rin || Rf)
* top plate on the switch side, bottom plate and its parasitic on the output
XCF1P1 f1p VOP sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCF1P2 f1p VOP sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XRF1N1 VON f1n VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XMF1NN f1n S1N VIP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 nf=8
XMF1PN f1n S1P VIP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=192 nf=16
XCF1N1 f1n VON sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCF1N2 f1n VON sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* gain 2 path
* two units, four switch units
XRF2P1 VOP f2p1 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRF2P2 f2p1 f2p VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XMF2NP f2p S2N VIN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=32 nf=4
XMF2PP f2p S2P VIN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=96 nf=8
XCF2P f2p VOP sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XRF2N1 VON f2n1 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRF2N2 f2n1 f2n VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XMF2NN f2n S2N VIP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=32 nf=4
XMF2PN f2n S2P VIP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=96 nf=8
XCF2N f2n VON sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* gain 4 path
* four units, two switch units
XRF4P1 VOP f4p1 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRF4P2 f4p1 f4p2 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRF4P3 f4p2 f4p3 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRF4P4 f4p3 f4p VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XMF4NP f4p S4N VIN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=2
XMF4PP f4p S4P VIN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=48 nf=4
* 0.62 pF, above Cin Rin / Rf: less ringing after a slew, so that the model keeps within 15 % of the 0.1 % settling (0.5 pF left tt at 15.2 %)
XCF4P f4p VOP sky130_fd_pr__cap_mim_m3_1 W=17.6 L=17.6
XRF4N1 VON f4n1 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRF4N2 f4n1 f4n2 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRF4N3 f4n2 f4n3 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRF4N4 f4n3 f4n VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XMF4NN f4n S4N VIP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=2
XMF4PN f4n S4P VIP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=48 nf=4
XCF4N f4n VON sky130_fd_pr__cap_mim_m3_1 W=17.6 L=17.6

* gain 8 path
* eight units, one switch unit
XRF8P1 VOP f8p1 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRF8P2 f8p1 f8p2 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRF8P3 f8p2 f8p3 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRF8P4 f8p3 f8p4 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRF8P5 f8p4 f8p5 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRF8P6 f8p5 f8p6 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRF8P7 f8p6 f8p7 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRF8P8 f8p7 f8p VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XMF8NP f8p S8N VIN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1
XMF8PP f8p S8P VIN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=2
XCF8P f8p VOP sky130_fd_pr__cap_mim_m3_1 W=11.2 L=11.2
XRF8N1 VON f8n1 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRF8N2 f8n1 f8n2 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRF8N3 f8n2 f8n3 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRF8N4 f8n3 f8n4 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRF8N5 f8n4 f8n5 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRF8N6 f8n5 f8n6 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRF8N7 f8n6 f8n7 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRF8N8 f8n7 f8n VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XMF8NN f8n S8N VIP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1
XMF8PN f8n S8P VIP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=2
XCF8N f8n VON sky130_fd_pr__cap_mim_m3_1 W=11.2 L=11.2
.ends

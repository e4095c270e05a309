.subckt fbnet INP INN VIP VIN VOP VON VDD VSS S1N S1P S2N S2P S4N S4P S8N S8P

* input resistors
* one unit of ~4.1 kohm as two half units in series, so that Rin (two halves) and each path (2G halves) can share a
* centroid in one array: 2.5 x 4kT Rin at the pins is 12.9 nV/rtHz at 27 C; a half of L 16.92 um is 2.07 kohm at tt
* (143 ohm of head and 114 ohm/um of body), two of them the 4.14 kohm of the former 35.1 um unit; at 2.85 um wide the
* kit's body (0.0206/sqrt(WL)) and head (0.063/sqrt(W) of ~115 ohm) mismatch give 0.25 % a unit, 3 sigma of the
* gain error ~0.74 % at gain 1 (both sides averaged)
XRINPA INP rinpm VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRINPB rinpm rip VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRINNA INN rinnm VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRINNB rinnm rin VSS sky130_fd_pr__res_high_po W=2.85 L=16.92

* matching switches, always on
* eight switch units (nfet 8 um, pfet 24 um a unit): 3.2 % of a unit at ss_cold with the summing node near 0.85 V, its worst (switch_ron);
* the lvt pair so that one of the two conducts over the whole 0.65 to 1.21 V of the summing node at 1.62 V
XMINP rip VDD VIN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 nf=8
XMIPP rip VSS VIN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=192 nf=16
XMINN rin VDD VIP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 nf=8
XMIPN rin VSS VIP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=192 nf=16

* gain 1 path
* one unit (two halves) and eight switch units: the switch is the same fraction of its path as the matching switch is of Rin
XRF1P1A VOP rf1p1m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF1P1B rf1p1m f1p VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XMF1NP f1p S1N VIN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 nf=8
XMF1PP f1p S1P VIN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=192 nf=16
* lead capacitor across the units: cancels the summing node's pole (pair and switches, ~2 pF, with Rin || Rf)
* top plate on the switch side, bottom plate and its parasitic on the output
XCF1P1 f1p VOP sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCF1P2 f1p VOP sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XRF1N1A VON rf1n1m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF1N1B rf1n1m f1n VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XMF1NN f1n S1N VIP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 nf=8
XMF1PN f1n S1P VIP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=192 nf=16
XCF1N1 f1n VON sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCF1N2 f1n VON sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* gain 2 path
* two units (four halves), four switch units
XRF2P1A VOP rf2p1m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF2P1B rf2p1m f2p1 VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF2P2A f2p1 rf2p2m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF2P2B rf2p2m f2p VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XMF2NP f2p S2N VIN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=32 nf=4
XMF2PP f2p S2P VIN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=96 nf=8
XCF2P f2p VOP sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XRF2N1A VON rf2n1m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF2N1B rf2n1m f2n1 VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF2N2A f2n1 rf2n2m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF2N2B rf2n2m f2n VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XMF2NN f2n S2N VIP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=32 nf=4
XMF2PN f2n S2P VIP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=96 nf=8
XCF2N f2n VON sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* gain 4 path
* four units (eight halves), two switch units
XRF4P1A VOP rf4p1m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF4P1B rf4p1m f4p1 VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF4P2A f4p1 rf4p2m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF4P2B rf4p2m f4p2 VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF4P3A f4p2 rf4p3m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF4P3B rf4p3m f4p3 VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF4P4A f4p3 rf4p4m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF4P4B rf4p4m f4p VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XMF4NP f4p S4N VIN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=2
XMF4PP f4p S4P VIN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=48 nf=4
* 0.62 pF, above Cin Rin / Rf: less ringing after a slew, so that the model keeps within 15 % of the 0.1 % settling (0.5 pF left tt at 15.2 %)
XCF4P f4p VOP sky130_fd_pr__cap_mim_m3_1 W=17.6 L=17.6
XRF4N1A VON rf4n1m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF4N1B rf4n1m f4n1 VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF4N2A f4n1 rf4n2m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF4N2B rf4n2m f4n2 VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF4N3A f4n2 rf4n3m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF4N3B rf4n3m f4n3 VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF4N4A f4n3 rf4n4m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF4N4B rf4n4m f4n VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XMF4NN f4n S4N VIP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=2
XMF4PN f4n S4P VIP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=48 nf=4
XCF4N f4n VON sky130_fd_pr__cap_mim_m3_1 W=17.6 L=17.6

* gain 8 path
* eight units (sixteen halves), one switch unit
XRF8P1A VOP rf8p1m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8P1B rf8p1m f8p1 VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8P2A f8p1 rf8p2m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8P2B rf8p2m f8p2 VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8P3A f8p2 rf8p3m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8P3B rf8p3m f8p3 VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8P4A f8p3 rf8p4m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8P4B rf8p4m f8p4 VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8P5A f8p4 rf8p5m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8P5B rf8p5m f8p5 VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8P6A f8p5 rf8p6m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8P6B rf8p6m f8p6 VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8P7A f8p6 rf8p7m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8P7B rf8p7m f8p7 VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8P8A f8p7 rf8p8m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8P8B rf8p8m f8p VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XMF8NP f8p S8N VIN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1
XMF8PP f8p S8P VIN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=2
XCF8P f8p VOP sky130_fd_pr__cap_mim_m3_1 W=11.2 L=11.2
XRF8N1A VON rf8n1m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8N1B rf8n1m f8n1 VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8N2A f8n1 rf8n2m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8N2B rf8n2m f8n2 VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8N3A f8n2 rf8n3m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8N3B rf8n3m f8n3 VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8N4A f8n3 rf8n4m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8N4B rf8n4m f8n4 VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8N5A f8n4 rf8n5m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8N5B rf8n5m f8n5 VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8N6A f8n5 rf8n6m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8N6B rf8n6m f8n6 VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8N7A f8n6 rf8n7m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8N7B rf8n7m f8n7 VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8N8A f8n7 rf8n8m VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XRF8N8B rf8n8m f8n VSS sky130_fd_pr__res_high_po W=2.85 L=16.92
XMF8NN f8n S8N VIP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1
XMF8PN f8n S8P VIP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=2
XCF8N f8n VON sky130_fd_pr__cap_mim_m3_1 W=11.2 L=11.2
.ends

.subckt ota VDD VSS VIP VIN VOP VON CMC CLP IBN IBP PDN PDX

* references
* lvt diode for every nfet current sink, 10 uA from IBP; 5 uA/sq, L = 2 to track the L = 2 sinks
XMNREF IBP IBP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1
* pfet diode for every pfet current source, 10 uA into IBN; wide (IC ~ 0.5) to leave the bias's IBN sink 0.34 V at ss_cold
XMPREF IBN IBN VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2
* 10 uA into the plain nfet diode that the tail copies
XMPTF ntref IBN VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2
* tail reference, 1/16 of the tail
XMNTREF ntref ntref VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=59 nf=8
* 10 uA into the degenerated reference of the top sources' input currents
XMPDR ndref IBN VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2
* 0.5 V across five 10 kohm units; more would starve its pfet feed at ss_hot, 1.62 V
XMNDREF ndref ndref ndr0 VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1
XRDR1 ndr0 ndr1 VSS sky130_fd_pr__res_high_po W=0.69 L=21.2
XRDR2 ndr1 ndr2 VSS sky130_fd_pr__res_high_po W=0.69 L=21.2
XRDR3 ndr2 ndr3 VSS sky130_fd_pr__res_high_po W=0.69 L=21.2
XRDR4 ndr3 ndr4 VSS sky130_fd_pr__res_high_po W=0.69 L=21.2
XRDR5 ndr4 VSS VSS sky130_fd_pr__res_high_po W=0.69 L=21.2
* 10 uA into the degenerated pfet reference of the sinks' input currents
XMNDP pdref IBP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1
* wide (IC ~ 0.5) with three 6.7 kohm units, 0.2 V: leaves its feed 0.15 V at ss_cold, 1.62 V
XMPDREF pdref pdref pdr0 VDD sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2
XRDP1 pdr0 pdr1 VSS sky130_fd_pr__res_high_po W=0.69 L=14.15
XRDP2 pdr1 pdr2 VSS sky130_fd_pr__res_high_po W=0.69 L=14.15
XRDP3 pdr2 VDD VSS sky130_fd_pr__res_high_po W=0.69 L=14.15

* input pair and tail
* 88 uA a side at 0.22 uA/sq (IC ~ 0.3 at tt), gm ~1.7 mS for the 100 kHz noise; WL = 400 um2 for 1/f and sigma(dVT) ~ 0.4 mV;
* 600 um2 cut the noise less than 10 % more current did and cost 10 degrees of pm_dm at ff_hot (its capacitance at the virtual ground)
XMINA fa VIP tail VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=400 nf=40
XMINB fb VIN tail VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=400 nf=40
* 176 uA at 0.68 uA/sq (IC ~ 0.7), 17.6x its reference: keeps its current with 0.1 V across it at the low input common mode;
* L = 4 so that its current moves under 2 % over the input range (L = 1 moved 6 %)
XMTAIL tail ntref VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1038.4 nf=88

* top source, side a
* low-voltage super-Wilson, K = 1, 73 uA; M1 M2 M4 M5 at IC ~ 7 (VDSsat ~0.2 V); WL kept to 42 um2 so that node G is fast enough for the mirror's own loop
XMTA1 bta gta VDD VDD sky130_fd_pr__pfet_01v8 L=1.6 W=26.4 nf=2
XMTA4 ata gta bta VDD sky130_fd_pr__pfet_01v8 L=1.6 W=26.4 nf=2
XMTA2 xta gta VDD VDD sky130_fd_pr__pfet_01v8 L=1.6 W=26.4 nf=2
XMTA5 gta gta xta VDD sky130_fd_pr__pfet_01v8 L=1.6 W=26.4 nf=2
* wide and short so that VSG3 stays near VT and node A keeps 0.2 V over its sink at ss_cold
XMTA3 fa ata xta VDD sky130_fd_pr__pfet_01v8 L=0.5 W=120 nf=12
* 1 pF behind 20 kohm makes node A dominant in the mirror's own loop, and its zero keeps the step
* response monotonic (10 to 13 % overshoot with the capacitor alone, sw_step)
XRKTA ata kta VSS sky130_fd_pr__res_high_po W=0.35 L=21.5
XCKTA kta VDD sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
* input current, 7.3x the degenerated reference through 6.6 kohm: cuts its noise current ~2.5x, node B has the room;
* the 6.6 kohm sets the fold balance (pair 88 + cascode 15 = top 73 + CMC 30 uA), which sets the output common-mode error
XMTAI bta ndref sta VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=28.6 nf=2
XRTAS sta VSS VSS sky130_fd_pr__res_high_po W=0.69 L=13.9
* IbA = IbG = 2.75 uA: enough gm in M5 for node G, little noise (it reaches the output x2); Iin/IbA = 27
XMTAA ata IBP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=1.1 nf=1
XMTAG gta IBP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=1.1 nf=1

* top source, side b
XMTB1 btb gtb VDD VDD sky130_fd_pr__pfet_01v8 L=1.6 W=26.4 nf=2
XMTB4 atb gtb btb VDD sky130_fd_pr__pfet_01v8 L=1.6 W=26.4 nf=2
XMTB2 xtb gtb VDD VDD sky130_fd_pr__pfet_01v8 L=1.6 W=26.4 nf=2
XMTB5 gtb gtb xtb VDD sky130_fd_pr__pfet_01v8 L=1.6 W=26.4 nf=2
XMTB3 fb atb xtb VDD sky130_fd_pr__pfet_01v8 L=0.5 W=120 nf=12
XRKTB atb ktb VSS sky130_fd_pr__res_high_po W=0.35 L=21.5
XCKTB ktb VDD sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XMTBI btb ndref stb VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=28.6 nf=2
XRTBS stb VSS VSS sky130_fd_pr__res_high_po W=0.69 L=13.9
XMTBA atb IBP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=1.1 nf=1
XMTBG gtb IBP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=1.1 nf=1

* common-mode control
* 6x the cmfb_amp diode, 30 uA at balance: CM error ~ nUT x (current misfit / 30 uA)
XMCMA fa CMC VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=48 nf=6
XMCMB fb CMC VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=48 nf=6

* cascodes and their bias
* 15 uA in 80 sq: weak inversion, VSG near VT; own n-well tied to source
XMCSA o1a vcasp fa fa sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=4
XMCSB o1b vcasp fb fb sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=4
* triode replica of the top source's 2 VDSsat under a cascode replica at the cascode's density
XMCBT ncb vcasp VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1
XMCBC vcasp vcasp ncb ncb sky130_fd_pr__pfet_01v8 L=0.5 W=27 nf=3
XMCBI vcasp IBP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1

* sinks, side a
* low-voltage super-Wilson, K = 1, 15 uA at IC ~ 30 (VDSsat ~0.25 V) for low gm; small gates keep node G fast for the mirror's own loop
XMSA1 bsa gsa VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4.5 W=3 nf=1
XMSA4 asa gsa bsa VSS sky130_fd_pr__nfet_01v8_lvt L=4.5 W=3 nf=1
XMSA2 xsa gsa VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4.5 W=3 nf=1
XMSA5 gsa gsa xsa VSS sky130_fd_pr__nfet_01v8_lvt L=4.5 W=3 nf=1
XMSA3 o1a asa xsa VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2
* 2 pF on node A: overshoot of an input step under 2 % (sw_step); two 22.4 x 22.4 um units, as drawn
XCKSA1 asa VSS sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCKSA2 asa VSS sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
* 1.5x the degenerated pfet reference through two 6.7 kohm units
XMSAI bsa pdref ssa VDD sky130_fd_pr__pfet_01v8 L=2 W=24 nf=2
XRSAS ssa VDD VSS sky130_fd_pr__res_high_po W=0.69 L=28.3
* IbA = IbG = 1 uA, kept small for their x2 noise gain
XMSAA asa IBN VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1.6 nf=1
XMSAG gsa IBN VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1.6 nf=1

* sinks, side b
XMSB1 bsb gsb VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4.5 W=3 nf=1
XMSB4 asb gsb bsb VSS sky130_fd_pr__nfet_01v8_lvt L=4.5 W=3 nf=1
XMSB2 xsb gsb VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4.5 W=3 nf=1
XMSB5 gsb gsb xsb VSS sky130_fd_pr__nfet_01v8_lvt L=4.5 W=3 nf=1
XMSB3 o1b asb xsb VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2
XCKSB1 asb VSS sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCKSB2 asb VSS sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XMSBI bsb pdref ssb VDD sky130_fd_pr__pfet_01v8 L=2 W=24 nf=2
XRSBS ssb VDD VSS sky130_fd_pr__res_high_po W=0.69 L=28.3
XMSBA asb IBN VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1.6 nf=1
XMSBG gsb IBN VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1.6 nf=1

* start-up clamps
* 48x the detector's diode (cmfb_amp's XMDN), up to 120 uA: off in operation, pull the first stage down when the outputs sit far below VCM;
* 4x was too weak and stayed latched at ss_cold (input_seq), 12x at ss, -40 C, 1.62 V with low resistors (crossings)
XMCLA o1a CLP VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=48 nf=4
XMCLB o1b CLP VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=48 nf=4

* output stage, side a
* 90 uA class A: 22 uA into Rf at the peak plus the input-range offset current; p2 ~ 80 to 115 MHz into 2 pF
XMOA VOP o1a VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4
* Rz ~ 1/gm2 puts the Miller zero near p2
XRZA o1a za VSS sky130_fd_pr__res_high_po W=1.41 L=8.7
* Cc 5 pF: GBW ~ 49 MHz at tt, 37 MHz at ss_hot; four 25 x 25 um units: the kit's generator draws at most 30 um a side
* top plate on the Rz side, bottom plate (and its parasitic) on the output
XCCA1 za VOP sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCCA2 za VOP sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCCA3 za VOP sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCCA4 za VOP sky130_fd_pr__cap_mim_m3_1 W=25 L=25
* low-voltage super-Wilson load, K = 4: Iin 20 uA, out 80 uA; 2 VDSsat ~0.35 V of headroom at the top
XMLA1 bla gla VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1
XMLA4 ala gla bla VDD sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1
XMLA2 xla gla VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=40 nf=4
XMLA5 gla gla xla VDD sky130_fd_pr__pfet_01v8 L=1 W=40 nf=4
XMLA3 VOP ala xla VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=4
* 0.5 pF on node A for the mirror's own loop
XCKLA ala VDD sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XMLAI bla IBP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=1
XMLAA ala IBP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1
XMLAG gla IBP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1

* output stage, side b
XMOB VON o1b VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4
XRZB o1b zb VSS sky130_fd_pr__res_high_po W=1.41 L=8.7
XCCB1 zb VON sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCCB2 zb VON sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCCB3 zb VON sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCCB4 zb VON sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XMLB1 blb glb VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1
XMLB4 alb glb blb VDD sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1
XMLB2 xlb glb VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=40 nf=4
XMLB5 glb glb xlb VDD sky130_fd_pr__pfet_01v8 L=1 W=40 nf=4
XMLB3 VON alb xlb VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=4
XCKLB alb VDD sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XMLBI blb IBP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=1
XMLBA alb IBP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1
XMLBG glb IBP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1

* power-down: PDN low and PDX high pull every gate of a mirror and of the output stage to its off rail,
* so that no node floats and no branch conducts; the outputs go to VSS, with the feedback paths open
* (gain_drv). W 1 L 0.5: off they leak under 1 nA into nodes of 1 uA or more, on they discharge each
* node in well under the 5 us of a power-down
XMPDR1 ntref PDX VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
* the pair's tail, and through the pair (its gates at the pins) the folding nodes fa, fb, which the
* off tail, top sources, CMC devices and cascodes would leave to leakage
XMPDTL tail PDX VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
XMPDR2 ndref PDX VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
XMPDR3 pdref PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMPDR4 vcasp PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMPDTA1 gta PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMPDTA2 ata PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMPDTB1 gtb PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMPDTB2 atb PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMPDSA1 gsa PDX VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
XMPDSA2 asa PDX VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
XMPDSB1 gsb PDX VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
XMPDSB2 asb PDX VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
XMPDLA1 gla PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMPDLA2 ala PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMPDLB1 glb PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMPDLB2 alb PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMPDOA1 o1a PDX VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
XMPDOA2 VOP PDX VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
XMPDOB1 o1b PDX VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
XMPDOB2 VON PDX VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
.ends

.subckt bias VDD VSS IBN IBP IBC PDN PDX

* constant-gm core
* core nfet 1:4, L = 2 for matching, moderate inversion (IC ~ 2 at 27 C, gm/id 14.5)
XMN1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1
* core nfet 4x of XMN1 over RS, gm of XMN1 ~ 1/RS
XMN2 B VN RSN VSS sky130_fd_pr__nfet_01v8 L=2 W=20 nf=4
* rs sets 5 uA at 27 C
XRS RSN VSS VSS sky130_fd_pr__res_high_po W=1.41 L=61
* iba ~ icore/6 (0.83 uA at tt), narrow so the core keeps its current
XMNA A VN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
* ibg = iba
XMNG G VN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1

* core super-wilson
* input, icore + iba at 0.24 uA/um (IC ~ 2): vsg ~1.16 V, G ~0.45 V at ss_cold
XMP1 B G VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=24 nf=4
* equal to XMP1, so XMP1 sees IF/IR = 2 + icore/iba ~ 8 and B sits ~0.1 V below VDD
XMP4 A G B VDD sky130_fd_pr__pfet_01v8 L=1 W=24 nf=4
* output, matched to XMP1
XMP2 X G VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=24 nf=4
* equal to XMP4, diode
XMP5 G G X VDD sky130_fd_pr__pfet_01v8 L=1 W=24 nf=4
* wide and short, vsg near vt (IC ~ 1): A ~0.41 V over XMNA at ss_cold
XMP3 VN A X VDD sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=4
* lead-lag on A, the loop's dominant node: gate area alone rang (node G gets no extra capacitance)
XRA A AZ VSS sky130_fd_pr__res_high_po W=0.35 L=80
* 2 pF, 80 kohm puts the zero near the second pole at G; two units of 22.6 um (2.08 pF at tt), since
* the kit's generator clamps a MIM's side at 30 um: one 32 um unit simulated 2.07 pF and was drawn 1.82
XCA1 AZ VSS sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6
XCA2 AZ VSS sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6

* start-up
* sense: on while G - VN > vt, as from nodes discharged on a supply ramp or in power-down
XMSS SUH VN SG VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1
* the sense's series switch, open in power-down, where G at VDD and VN at VSS would turn the sense
* full on against the held latch (~70 uA); 4x the sense's width, so that it adds little to its path
XMSW SG PDX G VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
* injection into the core nfet, 4 to 8 uA peak while SU is low
XMSI VN SU VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1
* copy of the injection, 1/4, holds SU low
XMSM SUH SU VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1
* hold mirror diode, about injection/4
XMSD SUH SUH VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
* hold, 1/4 of XMSD
XMSH SU SUH VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1
* release: 1/6 copy of the core output, beats the hold as the core comes up
XMSR SUX G VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
* cascode at A as XMP3, so XMSR sees X's vsd
XMSC SU A SUX VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
* floor: four W 0.5 L 20 pfets in series into the hold diode while awake, 85 to 265 nA. Through the
* hold mirror it sets the latch whenever the release copy carries less, wherever the floating nodes sit,
* since leakage can leave G - VN far under the sense's threshold at 1.62 V and -40 C. Four and not more:
* after a step of VDD from 1.98 to 1.62 V at ss, 85 C the pull must set the latch fully (6.7 us back)
* its switch, open in power-down
XMSFW SF0 PDX VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMSF1 SF1 VSS SF0 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.5 nf=1
XMSF2 SF2 VSS SF1 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.5 nf=1
XMSF3 SF3 VSS SF2 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.5 nf=1
XMSF4 SUH VSS SF3 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.5 nf=1

* ibp and ibc
* 10 uA at tt: XMP2 density times 40 um
XMP2P XP G VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=40 nf=8
* XMP3 density, so XP sits at X
XMP3P IBP A XP VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8
* as XMP2P
XMP2C XC G VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=40 nf=8
* as XMP3P
XMP3C IBC A XC VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8

* ibn super-wilson currents
* input, 5 uA less 5 % for the k = 2 mirror's systematic gain (BN below XN)
XMP2I XI G VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=19 nf=4
* XMP3 density
XMP3I BN A XI VDD sky130_fd_pr__pfet_01v8 L=0.5 W=19 nf=4
* iba, 1.1 uA
XMP2A XA G VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
* XMP3 density
XMP3A AN A XA VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
* ibg = 2 iba for k = 2, 2.1 uA
XMP2G XG G VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
* XMP3 density
XMP3G GN A XG VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2

* ibn super-wilson, k = 2
* lvt for flicker noise, L = 2 for matching, 6 uA
XMN1N BN GN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1
* equal to XMN1N: IF/IR = 2 + 4.8 uA / 1.1 uA ~ 6
XMN4N AN GN BN VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1
* 2x XMN1N
XMN2N XN GN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=12 nf=2
* 2x XMN4N, diode
XMN5N GN GN XN VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=12 nf=2
* output, L = 1 (IC ~ 1): IBN sits at 0.34 V on the ota's pfet reference at ss_cold (headroom run)
XMN3N IBN AN XN VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=12 nf=2
* lead-lag on AN
XRAN AN ANZ VSS sky130_fd_pr__res_high_po W=0.35 L=80
* 1 pF, AN's gate load is a third of A's
XCAN ANZ VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=23

* power-down
* PDN low and PDX high hold the core's gates, both super-Wilsons' and the outputs' at their off rails,
* and the latch SU at VDD (injection off); with the sense's switch open no branch conducts. All let
* go on one edge, from the zero-current state that the sense detects, so the start-up fires as on a
* supply ramp. W 1 L 0.5: on, each node discharges in well under 1 us; off, under 1 nA of leakage
XMPG G PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
* A, the pfet cascodes' gate, to VSS as at the foot of a supply ramp: G at VDD holds their mirrors off,
* and from VSS the cascodes come up with them (from VDD, A's 2 pF came down on the starved core's
* copies and the wake-up took 10.5 us at ss_cold)
XMPA A PDX VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
XMPN VN PDX VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
XMPSU SU PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMPGN GN PDX VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
XMPAN AN PDX VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
* the outputs: the ota's pfet reference to VDD, its and cmfb_amp's nfet references to VSS
XMPIN IBN PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMPIP IBP PDX VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
XMPIC IBC PDX VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
.ends

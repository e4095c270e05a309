* test stand-in for the switch_ron bench: 4 kohm units and gates of known fractions at the nodes
* that the bench reads, the path chosen by the gain pins, and an ideal amplifier closing the loop;
* it is not the amplifier
* a gate's fraction is stub_x* times 1 + stub_bump exp(-((v - stub_peak)/0.1)^2) + stub_slope (v - 0.9)
* for its summing-node voltage v, held above 0.01 so that newton's first steps stay finite
.param stub_xin_p=0.02 stub_xin_n=0.02 stub_xpath_p=0.03 stub_xpath_n=0.03
.param stub_bump=0 stub_peak=0.95 stub_slope=0 stub_cm=0 stub_a=5e3 stub_tail=0.4

.subckt wealdamp VDD VSS INP INN OUTP OUTN VCM S1 S2 S4 S8 PD S1B S2B S4B S8B PDB
xblk VDD VSS INP INN OUTP OUTN VCM S1 S2 S4 S8 PD S1B S2B S4B S8B PDB blocks_stub
.ends

* the blocks, named as the bench reads them
.subckt blocks_stub VDD VSS INP INN OUTP OUTN VCM S1 S2 S4 S8 PD S1B S2B S4B S8B PDB
xfb INP INN VIP VIN OUTP OUTN S1 S2 S4 S8 VSS fbnet_stub
xota VDD VSS ota_stub
* amplifier: 1 mS into 10 pF, dc gain stub_a, output common mode at vcm + stub_cm
GINT VSS INT VIP VIN 1m
CINT INT VSS 10p
RINT INT VSS {stub_a/1m}
BP OUTP VSS V = v(VCM) + stub_cm + v(INT)/2
BN OUTN VSS V = v(VCM) + stub_cm - v(INT)/2
.ends

.subckt ota_stub VDD VSS
RT1 VDD tail {1e5*(1 - stub_tail/1.8)}
RT2 tail VSS {1e5*stub_tail/1.8}
.ends

.subckt fbnet_stub INP INN VIP VIN VOP VON S1 S2 S4 S8 VSS
RINP INP rip 4k
RINN INN rin 4k
BGIP rip VIN I = v(rip, VIN)/(4k*stub_xin_p*max(1 + stub_bump*exp(-100*(v(VIN) - stub_peak)*(v(VIN) - stub_peak)) + stub_slope*(v(VIN) - 0.9), 0.01))
BGIN rin VIP I = v(rin, VIP)/(4k*stub_xin_n*max(1 + stub_bump*exp(-100*(v(VIP) - stub_peak)*(v(VIP) - stub_peak)) + stub_slope*(v(VIP) - 0.9), 0.01))
xp1 VOP VIN f1p S1 VSS path_stub units=1 frac={stub_xpath_p}
xn1 VON VIP f1n S1 VSS path_stub units=1 frac={stub_xpath_n}
xp2 VOP VIN f2p S2 VSS path_stub units=2 frac={stub_xpath_p}
xn2 VON VIP f2n S2 VSS path_stub units=2 frac={stub_xpath_n}
xp4 VOP VIN f4p S4 VSS path_stub units=4 frac={stub_xpath_p}
xn4 VON VIP f4n S4 VSS path_stub units=4 frac={stub_xpath_n}
xp8 VOP VIN f8p S8 VSS path_stub units=8 frac={stub_xpath_p}
xn8 VON VIP f8n S8 VSS path_stub units=8 frac={stub_xpath_n}
.ends

* one feedback path: its units, then a gate that conducts while its pin is high
.subckt path_stub VO VS F SEL VSS units=1 frac=0.03
RF VO F {4k*units}
BG F VS I = v(F, VS)/(4k*units*frac*max(1 + stub_bump*exp(-100*(v(VS) - stub_peak)*(v(VS) - stub_peak)) + stub_slope*(v(VS) - 0.9), 0.01))*(v(SEL) > 0.9 ? 1 : 1e-9)
RSEL SEL VSS 1meg
.ends

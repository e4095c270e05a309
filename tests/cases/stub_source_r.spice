* test stand-in for the source_r bench's measurements: a resistor a side into an ideal virtual
* ground at vcm, ideal outputs with a known gain; it is not the amplifier
.subckt wealdamp VDD VSS INP INN OUTP OUTN VCM S1 S2 S4 S8 PD S1B S2B S4B S8B PDB
.param stub_gain=-4 stub_rp=4k stub_rn=4k
RIP INP VGP {stub_rp}
RIN INN VGN {stub_rn}
EGP VGP VSS VCM VSS 1
EGN VGN VSS VCM VSS 1
BP OUTP VSS V = v(VCM) + stub_gain/2*(v(INP)-v(INN))
BN OUTN VSS V = v(VCM) - stub_gain/2*(v(INP)-v(INN))
.ends

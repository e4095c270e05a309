* test stand-in for the tran bench's measurements: ideal sources with a known gain,
* output common-mode error and start-up time; it is not the amplifier
.subckt wealdamp VDD VSS INP INN OUTP OUTN VCM S1 S2 S4 S8 PD S1B S2B S4B S8B PDB
.param stub_gain=-4 stub_cm=0.01 stub_start=5u
* input resistors to vcm, as the real inputs load the 100 ohm sources
RIP INP VCM 4.5k
RIN INN VCM 4.5k
BP OUTP VSS V = v(VCM) + (time < stub_start ? 0.3 : stub_cm) + stub_gain/2*(v(INP)-v(INN))
BN OUTN VSS V = v(VCM) + (time < stub_start ? 0.3 : stub_cm) - stub_gain/2*(v(INP)-v(INN))
.ends

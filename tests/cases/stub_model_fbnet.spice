* test stand-in for benches/model_fbnet.sp: fbnet's pins on ideal resistors, a known lead
* capacitor across each feedback resistor, a series gate resistance and shunt capacitance
* at every pin; gain_drv and pd_drv only load their pins
.param stub_rin=4k stub_rf=16k stub_ron=1m stub_cfp=0.5p stub_cfn=0.5p stub_cshunt=2p

.subckt gain_drv VDD VSS S1 S2 S4 S8 S1B S2B S4B S8B PDN S1N S1P S2N S2P S4N S4P S8N S8P
RPDN PDN VSS 1meg
R1 S1 VSS 1meg
R2 S2 VSS 1meg
R4 S4 VSS 1meg
R8 S8 VSS 1meg
R1B S1B VSS 1meg
R2B S2B VSS 1meg
R4B S4B VSS 1meg
R8B S8B VSS 1meg
R1N S1N VSS 1meg
R1P S1P VSS 1meg
R2N S2N VSS 1meg
R2P S2P VSS 1meg
R4N S4N VSS 1meg
R4P S4P VSS 1meg
R8N S8N VSS 1meg
R8P S8P VSS 1meg
.ends

.subckt pd_drv VDD VSS PD PDB PDN PDX
RPD PD VSS 1meg
RPDB PDB VSS 1meg
RPDN PDN VSS 1meg
RPDX PDX VSS 1meg
.ends

.subckt fbnet INP INN VIP VIN VOP VON VDD VSS S1N S1P S2N S2P S4N S4P S8N S8P
RINP INP VIN {stub_rin}
RINN INN VIP {stub_rin}
RFP VOP fp {stub_rf}
CFP VOP fp {stub_cfp}
RSWP fp VIN {stub_ron}
RFN VON fn {stub_rf}
CFN VON fn {stub_cfn}
RSWN fn VIP {stub_ron}
CSP1 VIN VSS {stub_cshunt}
CSP2 VOP VSS {stub_cshunt}
CSN1 VIP VSS {stub_cshunt}
CSN2 VON VSS {stub_cshunt}
.ends

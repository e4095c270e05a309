* wealdamp: fully differential adc driver, gain 1, 2, 4 or 8, with power-down
* OUTP - OUTN = -G (INP - INN), G chosen by the one-hot pins S1, S2, S4, S8; output common mode follows VCM;
* PD = 1 turns every branch off, with the outputs at VSS and the feedback paths open

.subckt wealdamp VDD VSS INP INN OUTP OUTN VCM S1 S2 S4 S8 PD
* every block's supply strap meets the VDD pin here
xblk VDD VDD VDD VDD VDD VDD VSS INP INN OUTP OUTN VCM S1 S2 S4 S8 PD wealdamp_blocks
.ends

* the blocks, each on its own supply strap: bias, ota, cmfb_amp, boost, the pin buffers (gain_drv
* and pd_drv) and fbnet's wells; a bench may feed the straps apart to read each block's current
.subckt wealdamp_blocks VDD_BIAS VDD_OTA VDD_CMFB VDD_BOOST VDD_DRV VDD_FB VSS INP INN OUTP OUTN VCM
+ S1 S2 S4 S8 PD
xpd VDD_DRV VSS PD PDN PDX pd_drv
xbias VDD_BIAS VSS IBN IBP IBC PDN PDX bias
xota VDD_OTA VSS VIP VIN OUTP OUTN CMC CLP IBN IBP PDN PDX ota
xcmfb VDD_CMFB VSS VCMS VCM CMC CLP IBC PDN PDX cmfb_amp
xsense OUTP OUTN VCMS VSS cm_sense
xsel VDD_DRV VSS S1 S2 S4 S8 PDN S1N S1P S2N S2P S4N S4P S8N S8P gain_drv
xfb INP INN VIP VIN OUTP OUTN VDD_FB VSS S1N S1P S2N S2P S4N S4P S8N S8P fbnet
xboost VDD_BOOST VSS OUTP OUTN IBN S1N S2N boost
xwires VIP VIN OUTP OUTN CMC CLP VSS wires
xgwires S1N S1P S2N S2P S4N S4P S8N S8P VSS gain_wires
xpwires PDN PDX VSS pd_wires
.ends

* the wires between the blocks, estimated: the drawn ota and cmfb_amp carry their own wiring
* capacitance in their extraction, so what lies outside them stands here, once, for every bench
* that builds the circuit from its blocks
.subckt wires VIP VIN OUTP OUTN CMC CLP VSS
* fbnet to the pair's gates, ~100 um each
C1 VIP VSS 20f
C2 VIN VSS 20f
* ota outputs to fbnet and cm_sense, ~150 um each
C3 OUTP VSS 30f
C4 OUTN VSS 30f
* cmfb_amp to the ota's CMC and clamp gates, ~100 um each
C5 CMC VSS 20f
C6 CLP VSS 20f
.ends

* gain_drv to the switches of fbnet and boost, ~150 um each
.subckt gain_wires S1N S1P S2N S2P S4N S4P S8N S8P VSS
C1 S1N VSS 30f
C2 S1P VSS 30f
C3 S2N VSS 30f
C4 S2P VSS 30f
C5 S4N VSS 30f
C6 S4P VSS 30f
C7 S8N VSS 30f
C8 S8P VSS 30f
.ends

* pd_drv to the pulls of bias, ota, cmfb_amp and to gain_drv, ~300 um each
.subckt pd_wires PDN PDX VSS
C1 PDN VSS 60f
C2 PDX VSS 60f
.ends

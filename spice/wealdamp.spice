* wealdamp: fully differential adc driver, gain 1, 2, 4 or 8, with power-down
* OUTP - OUTN = -G (INP - INN), G chosen by the one-hot pins S1, S2, S4, S8; output common mode follows VCM;
* PD = 1 turns every branch off, with the outputs at VSS and the feedback paths open
* the control pins come from the control block on its own supply VDDD, each with its complement:
* S1B, S2B, S4B, S8B and PDB, the inverse of S1, S2, S4, S8 and PD. gain_drv and pd_drv shift each
* pair to VDD with a cross-coupled stage, with no static current at any split of VDD and VDDD; a pin
* and its complement both low (VDDD off) powers the part down

.subckt wealdamp VDD VSS INP INN OUTP OUTN VCM S1 S2 S4 S8 PD S1B S2B S4B S8B PDB
* every block's supply strap meets the VDD pin here
xblk VDD VDD VDD VDD VDD VDD VSS INP INN OUTP OUTN VCM S1 S2 S4 S8 PD S1B S2B S4B S8B PDB
+ wealdamp_blocks
.ends

* the blocks, each on its own supply strap: bias, ota, cmfb_amp, boost, the pin buffers (gain_drv
* and pd_drv) and fbnet's wells; a bench may feed the straps apart to read each block's current
.subckt wealdamp_blocks VDD_BIAS VDD_OTA VDD_CMFB VDD_BOOST VDD_DRV VDD_FB VSS INP INN OUTP OUTN VCM
+ S1 S2 S4 S8 PD S1B S2B S4B S8B PDB
xpd VDD_DRV VSS PD PDB PDN PDX pd_drv
xbias VDD_BIAS VSS IBN IBP IBC PDN PDX bias
xota VDD_OTA VSS VIP VIN OUTP OUTN CMC CLP IBN IBP PDN PDX ota
xcmfb VDD_CMFB VSS VCMS VCM CMC CLP IBC PDN PDX cmfb_amp
xsense OUTP OUTN VCMS VSS cm_sense
xsel VDD_DRV VSS S1 S2 S4 S8 S1B S2B S4B S8B PDN S1N S1P S2N S2P S4N S4P S8N S8P gain_drv
xfb INPF INNF VIPF VINF OUTPF OUTNF VDD_FB VSS S1N S1P S2N S2P S4N S4P S8N S8P fbnet
xboost VDD_BOOST VSS OUTP OUTN IBN S1N S2N boost
xwires VIP VIN OUTP OUTN CMC CLP VSS wires
xfeeds INP INN INPF INNF VIP VIN VIPF VINF OUTP OUTN OUTPF OUTNF VSS feeds
xbwires IBN IBP IBC VSS bias_wires
xgwires S1N S1P S2N S2P S4N S4P S8N S8P VSS gain_wires
xpwires PDN PDX VSS pd_wires
.ends

* the wires between the blocks, estimated: the drawn leaves carry their own wiring capacitance in
* their extraction, so what lies outside them stands here, once, for every bench that builds the
* circuit from its blocks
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

* the feeds of fbnet's units between the blocks, their series resistance (the extraction is
* capacitance only, and their capacitance stands in wires above): each is drawn wide on metal4
* (0.047 ohm/sq), 3 um wide, with a via stack at either end (~0.5 ohm), under 0.1 % of a 4.14 kohm
* unit. Names ending in F are fbnet's side of a feed
.subckt feeds INP INN INPF INNF VIP VIN VIPF VINF OUTP OUTN OUTPF OUTNF VSS
* the pins to fbnet's Rin, ~100 um: 33 sq, 1.6 ohm and the vias
R1 INP INPF 2
R2 INN INNF 2
* fbnet's summing nodes to the pair's gates, ~100 um
R3 VIPF VIP 2
R4 VINF VIN 2
* ota outputs to fbnet's paths, ~150 um: 50 sq, 2.4 ohm and the vias (cm_sense, boost and the ADC
* load hang on the ota's end)
R5 OUTP OUTPF 3
R6 OUTN OUTNF 3
.ends

* bias to the ota's, cmfb_amp's and boost's mirror inputs, ~250 um each (the bias leaf's own wire
* estimates, moved here once the bias was drawn)
.subckt bias_wires IBN IBP IBC VSS
C1 IBN VSS 50f
C2 IBP VSS 50f
C3 IBC VSS 50f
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

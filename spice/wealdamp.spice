* wealdamp: fully differential gain-of-four adc driver
* OUTP - OUTN = -4 (INP - INN); output common mode follows VCM

.subckt wealdamp VDD VSS INP INN OUTP OUTN VCM
xbias VDD VSS IBN IBP IBC bias
xota VDD VSS VIP VIN OUTP OUTN CMC CLP IBN IBP ota
xcmfb VDD VSS VCMS VCM CMC CLP IBC cmfb_amp
xsense OUTP OUTN VCMS VSS cm_sense
xfb INP INN VIP VIN OUTP OUTN VSS fbnet
xwires VIP VIN OUTP OUTN CMC CLP VSS wires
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

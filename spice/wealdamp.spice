* wealdamp: fully differential gain-of-four adc driver
* OUTP - OUTN = -4 (INP - INN); output common mode follows VCM

.subckt wealdamp VDD VSS INP INN OUTP OUTN VCM
xbias VDD VSS IBN IBP IBC bias
xota VDD VSS VIP VIN OUTP OUTN CMC CLP IBN IBP ota
xcmfb VDD VSS VCMS VCM CMC CLP IBC cmfb_amp
xsense OUTP OUTN VCMS VSS cm_sense
xfb INP INN VIP VIN OUTP OUTN VSS fbnet
.ends

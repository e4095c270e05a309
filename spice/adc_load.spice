* sar adc sampling load for the benches: 2 pF mim a side plus the wire to the adc pins

.subckt adc_load OUTP OUTN VSS
* 31.4 um square: 2.0 pF with its perimeter term
XCP OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1 m=1
XCN OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1 m=1
* wire load estimate, 300 um of route to the adc
C1 OUTP VSS 50f
C2 OUTN VSS 50f
.ends

* leaf_sample: a resistor-fed current reference with a pmos and an lvt output,
* the round-trip case of xschem/sch_from_spice.py (every device kind, ports
* out of alphabetical order)

.subckt leaf_sample vdd ibias out vss
* reference

* 22.7 kohm (W 1.41, L 100 of high-po) sets about 40 uA into the diode
XR1 vdd nref vss sky130_fd_pr__res_high_po W=1.41 L=100 mult=1 m=1
* L = 1 um for mirror accuracy; nf = 2 halves the drain area
XM1 nref nref vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Cw1 nref vss 20f

* mirrors
XM2 pg nref vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* pmos diode: twice the nmos width, for the lower hole mobility
XM3 pg pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM4 out pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* lvt sink: its lower VT sinks more than the diode's current at the same gate
XM5 ibias nref vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* 200 fF holds pg against supply steps
XC1 pg vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends

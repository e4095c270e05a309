ekv sweep pfet_01v8 ss_cold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.option reltol=1e-5 abstol=1e-16
vg 0 g dc 0
vd 0 d dc 1.62
vs s 0 dc 0
XM1 d g s 0 sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.control
set num_threads=1
dc vg 0 1.8 0.01
wrdata ekv_pfet_01v8_ss_cold.txt -i(vs)
.endc
.end

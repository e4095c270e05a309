wealdamp bias_alone: the bias leaf's three output currents into the mirror inputs that they feed
* The leaf under test (extracted in signoff/bias.toml) from a 10 us supply ramp, so that its start-up
* brings the core up; each output into the diode of the block that it feeds, through a meter:
*   IBN into the ota's pfet reference XMPREF (the ota's and boost's pfet sources mirror it),
*   IBP into the ota's nfet reference XMNREF, IBC into cmfb_amp's tail diode XMTD,
* each as in leaves/ota.spice and leaves/cmfb_amp.spice. The currents are the means over 35 to 40 us;
* ib_ua is printed once for each output, so that the row holds all three.

* supply ramp over 10 us, as from the chip's regulator
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 1

* awake: PDN high and PDX low, held through 1 kohm as pd_drv's output devices hold them
rpdn vdd pdn 1k
rpdx pdx 0 1k
xbias vdd 0 ibn ibp ibc pdn pdx bias

* the loads, each behind a 0 V meter
vmn ibn ibn_l 0
XMPREF ibn_l ibn_l vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vmp ibp ibp_l 0
XMNREF ibp_l ibp_l 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vmc ibc ibc_l 0
XMTD ibc_l ibc_l 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
save vmn#branch vmp#branch vmc#branch ibn ibp ibc vdd vsup#branch
tran 10n 40u 0 50n
* IBN is sunk by the leaf (current from the load into IBN), IBP and IBC are sourced into their loads
meas tran ibn_a avg i(vmn) from=35u to=40u
meas tran ibp_a avg i(vmp) from=35u to=40u
meas tran ibc_a avg i(vmc) from=35u to=40u
meas tran ibn_v avg v(ibn) from=35u to=40u
meas tran ibp_v avg v(ibp) from=35u to=40u
meas tran ibc_v avg v(ibc) from=35u to=40u
meas tran isup avg i(vsup) from=35u to=40u
let ibn_ua = -1e6*ibn_a
let ibp_ua = 1e6*ibp_a
let ibc_ua = 1e6*ibc_a
* the current into the leaf's VDD (IBP and IBC included): the supply's less the ota reference's
let idd_bias_ua = -1e6*isup - ibn_ua
let ibp_vsd = v(vdd)[length(v(vdd))-1] - ibp_v
let ibc_vsd = v(vdd)[length(v(vdd))-1] - ibc_v
print ibn_ua ibp_ua ibc_ua ibn_v ibp_vsd ibc_vsd idd_bias_ua
echo "ib_ua = $&ibn_ua"
echo "ib_ua = $&ibp_ua"
echo "ib_ua = $&ibc_ua"
.endc
.end

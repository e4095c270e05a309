wealdamp bias_sw_step: super-wilson settling after load current steps on ibn and ibp

* supply ramp over 10 us, as from the chip's regulator
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 1

* the power-down pin held low through 1 kohm, its complement at VDDD's level (vddd, the corner's vdd)
.param vddd={vdd}
vpd pdsrc 0 0
rpd pdsrc pd 1k
vpdb pdbsrc 0 {vddd}
rpdb pdbsrc pdb 1k
xpd vdd 0 pd pdb pdn pdx pd_drv
xbias vdd 0 ibn ibp ibc pdn pdx bias

* loads: the ota's pfet reference diode on ibn, its nfet reference and the cmfb tail diode on ibp and ibc
XLN ibn ibn vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XLP ibp ibp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XLC ibc ibc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* load steps
* 1 v over 500 kohm with 1 ns edges: 2 uA (20 %) more into each load, ibn at 30 us, ibp at 40 us
vstn stn 0 pwl(0 0 30u 0 30.001u 1)
rstn stn ibn 500k
vstp stp 0 pwl(0 0 40u 0 40.001u 1)
rstp stp ibp 500k

.tran 2n 50u 0 5n

* ibn: its own nmos super-wilson
.meas tran ibn_v0 avg v(ibn) from=29u to=30u
.meas tran ibn_v1 avg v(ibn) from=37u to=38u
.meas tran ibn_pk max v(ibn) from=30u to=38u
.meas tran ibn_overshoot_pct param='100*(ibn_pk-ibn_v1)/(ibn_v1-ibn_v0)'

* ibp: the core's pmos super-wilson through its copy
.meas tran ibp_v0 avg v(ibp) from=39u to=40u
.meas tran ibp_v1 avg v(ibp) from=47u to=48u
.meas tran ibp_pk max v(ibp) from=40u to=48u
.meas tran ibp_overshoot_pct param='100*(ibp_pk-ibp_v1)/(ibp_v1-ibp_v0)'

.meas tran sw_overshoot_pct param='max(ibn_overshoot_pct,ibp_overshoot_pct)'
.end

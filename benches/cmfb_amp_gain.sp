wealdamp cmfb_amp_gain: dc gain from VCMS to CMC of cmfb_amp alone, fed by the bias leaf, loaded as in the ota

* the block, its tail current from the bias leaf's IBC output (vibc reads it); the bias
* leaf is not a cell of this configuration, so its schematic comes in from leaves/
.include leaves/bias.spice
.include leaves/pd_drv.spice
* the power-down pin held low through 1 kohm, its complement at VDDD's level (vddd, the corner's vdd)
.param vddd={vdd}
vpd pdsrc 0 0
rpd pdsrc pd 1k
vpdb pdbsrc 0 {vddd}
rpdb pdbsrc pdb 1k
xpd vdd 0 pd pdb pdn pdx pd_drv
xbias vdd 0 ibn ibp ibcb pdn pdx bias
vibc ibcb ibc 0
xdut vdd 0 vcms vcm cmc clp ibc pdn pdx cmfb_amp

* load on CMC: the ota's two CMC pfets (XMCMA, XMCMB), drains held near mid-supply
xcma fa cmc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=48 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcmb fb cmc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=48 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
rfa fa mid 10k
rfb fb mid 10k
* load on CLP: the ota's two clamp nfets (XMCLA, XMCLB)
xcla oa clp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=24 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xclb ob clp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=24 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
rca oa mid 100k
rcb ob mid 100k
* the bias leaf's other outputs into resistors: IBP sources 10 uA, IBN sinks 5 uA
ribp ibp 0 50k
ribn vdd ibn 100k

vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
* VCM from a 100 ohm reference, VCMS (the sensed common mode) through 1 kohm
vref vcmsrc 0 {vdd/2}
rref vcmsrc vcm 100
vs vssrc 0 {vdd/2}
* the sweep source: VCMS - VCM before the 1 kohm
vd vdsrc vssrc 0
rs vdsrc vcms 1k

.control
op
let ibc_ua = 1e6*i(vibc)
let cmc_v = v(cmc)
let clp_v = v(clp)
let tc_v = v(xdut.tc)
print ibc_ua cmc_v clp_v tc_v
* VCMS 20 mV either side of VCM: CMC falls as VCMS rises
dc vd -0.02 0.02 0.04
let gain = (v(cmc)[0] - v(cmc)[1]) / 0.04
* what the ota sees: the current of its two CMC pfets, per volt at VCMS
let gm_cmc_us = 1e6 * ((v(fa)[1] + v(fb)[1]) - (v(fa)[0] + v(fb)[0])) / 10k / 0.04
print gain gm_cmc_us
.endc
.end

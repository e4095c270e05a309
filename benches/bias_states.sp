wealdamp bias_states: the bias leaf let go from a held state of its floating nodes
* The core's gate G, its nfet gate VN and drain B, the cascode gate A and the start-up's latch SU are
* held for the operating point (G and SU g_drop and su_drop under VDD), then let go with the supply
* steady; each output into the diode of the block that it feeds, as in bias_alone. t_on_us is the
* last time IBP rises through 90 % of its value over 28 to 30 us (0 if it starts above it); a state
* that the start-up leaves off prints no figure
.param g_drop=0.7 vn0=0.2 b0=1 a0=0 su_drop=0

vsup vsrc 0 dc {vdd}
rsup vsrc vdd 1

* awake: PDN high and PDX low, held through 1 kohm as pd_drv's output devices hold them
rpdn vdd pdn 1k
rpdx pdx 0 1k
xbias vdd 0 ibn ibp ibc pdn pdx bias

vmn ibn ibn_l 0
XMPREF ibn_l ibn_l vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vmp ibp ibp_l 0
XMNREF ibp_l ibp_l 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vmc ibc ibc_l 0
XMTD ibc_l ibc_l 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* b0 is 0 (VSS) or 1 (VDD)
.ic v(xbias.g)={vdd-g_drop} v(xbias.vn)={vn0} v(xbias.b)={b0*vdd} v(xbias.a)={a0} v(xbias.su)={vdd-su_drop}

.control
save vmp#branch
tran 10n 30u 0 50n
meas tran ib_0 find i(vmp) at=0
meas tran ib_end avg i(vmp) from=28u to=30u
let ib_on = 0.9*ib_end
let ib_end_ua = 1e6*ib_end
echo "ib_end_ua = $&ib_end_ua"
* no figure for a bias left off: under 1 uA, a sixth of its lowest corner
if ib_end < 1e-6
  echo "bias_states: IBP $&ib_end_ua uA at 30 us, the bias is off"
else
  if ib_0 >= ib_on
    let t_on_us = 0
  else
    meas tran t_on when i(vmp)=$&ib_on rise=last
    let t_on_us = 1e6*t_on
  end
  echo "t_on_us = $&t_on_us"
end
.endc
.end

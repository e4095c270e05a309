wealdamp cm_sense_alone: the sensed common mode of cm_sense against its outputs' mean, full-scale differential swing, loaded by cmfb_amp

* cm_sense under test, between the ota's outputs (sources here) and cmfb_amp's input pair, as in
* spice/wealdamp.spice; cmfb_amp, its bias and the power-down buffer are not cells of this
* configuration: their schematic netlists come in from build/xschem (make netlist)
.include spice/adc_load.spice
.include build/xschem/pd_drv.sub.spice
.include build/xschem/bias.sub.spice
.include build/xschem/cmfb_amp.sub.spice

vsup vdd 0 {vdd}
* the power-down pin held low through 1 kohm, its complement at VDDD's level (vddd, the corner's vdd)
.param vddd={vdd}
vpd pdsrc 0 0
rpd pdsrc pd 1k
vpdb pdbsrc 0 {vddd}
rpdb pdbsrc pdb 1k
xpd vdd 0 pd pdb pdn pdx pd_drv
xbias vdd 0 ibn ibp ibcb pdn pdx bias
vibc ibcb ibc 0
* the bias leaf's other outputs into resistors: IBP sources 10 uA, IBN sinks 5 uA
ribp ibp 0 50k
ribn vdd ibn 100k

* VCMS loads the input pair of cmfb_amp, whose outputs see the ota's CMC and clamp devices as in
* benches/cmfb_amp_gain.sp, so that its pair sits at its operating point
xcmfb vdd 0 vcms vcm cmc clp ibc pdn pdx cmfb_amp
xcma fa cmc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=48 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcmb fb cmc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=48 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
rfa fa mid 10k
rfb fb mid 10k
xcla oa clp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=24 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xclb ob clp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=24 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
rca oa mid 100k
rcb ob mid 100k
vmid mid 0 {vdd/2}
* VCM from a 100 ohm reference
vref vcmsrc 0 {vdd/2}
rref vcmsrc vcm 100

* the outputs: 0.4 V peak a side about VDD/2 (1.6 Vpp differential, the full scale), each
* from a source through 1 kohm, about 1/gm of the ota's output nfet, which is what the ota's
* output looks like above its loop's crossover; loaded by the ADC as in the circuit
.param fsig=10k
vp psrc 0 dc {vdd/2} sin({vdd/2} 0.4 {fsig})
vn nsrc 0 dc {vdd/2} sin({vdd/2} -0.4 {fsig})
rp psrc vop 1k
rn nsrc von 1k
xload vop von 0 adc_load
xdut vop von vcms 0 cm_sense

.control
* the operating point: the outputs at VDD/2, cmfb_amp's tail fed
op
let ibc_ua = 1e6*i(vibc)
let vcms_v = v(vcms)
let cmc_v = v(cmc)
let vdd_v = v(vdd)
print ibc_ua vcms_v cmc_v
if ibc_ua > 5 & ibc_ua < 20 & cmc_v > 0.2 & cmc_v < vdd_v - 0.2
  * 10 kHz (the THD row's frequency): the static error over the whole swing; one period after
  * one settling period
  tran 50n 200u 0 50n
  let err = 1000*(v(vcms) - (v(vop) + v(von))/2)
  meas tran err_lf_max_mv max err from=100u to=200u
  meas tran err_lf_min_mv min err from=100u to=200u
  meas tran swing_lf_v pp v(vop) from=100u to=200u
  * 3 MHz, the bandwidth rows' floor: what the layout's uneven capacitance adds
  alterparam fsig=3meg
  reset
  tran 0.2n 2u 0 0.2n
  let err = 1000*(v(vcms) - (v(vop) + v(von))/2)
  meas tran err_hf_max_mv max err from=1u to=2u
  meas tran err_hf_min_mv min err from=1u to=2u
  meas tran swing_hf_v pp v(vop) from=1u to=2u
  * the figure: the error of largest magnitude, with its sign (the 10 kHz run's measures stay
  * in its own plot, tran1)
  let e = tran1.err_lf_max_mv
  if abs(tran1.err_lf_min_mv) > abs(e)
    let e = tran1.err_lf_min_mv
  end
  if abs(err_hf_max_mv) > abs(e)
    let e = err_hf_max_mv
  end
  if abs(err_hf_min_mv) > abs(e)
    let e = err_hf_min_mv
  end
  let sense_err_mv = e
  print sense_err_mv
else
  echo operating point outside its window: no figures
end
.endc
.end

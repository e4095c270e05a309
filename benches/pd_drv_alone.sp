wealdamp pd_drv_alone: pd_drv's static current on VDD and its outputs' levels in each state of PD and VDDD
* pd_drv under test (extracted in signoff/pd_drv.toml) from a 10 us ramp of VDD and VDDD together, PD
* and PDB from VDDD through 1 kohm with 1 ns edges, its outputs into the pulls' gates with the wires
* between (spice/wealdamp.spice, pd_wires): PDN into gain_drv (its schematic netlist from
* build/xschem, make netlist; its pins from VDDD at gain 4) and the W 1 L 0.5 pfet pulls of bias (3),
* ota (10) and cmfb_amp (2), PDX into their nfet pulls (6, 11 and 1) and bias's sense switch (W 4
* L 0.5), as leaves/bias.spice, leaves/ota.spice and leaves/cmfb_amp.spice have them; each leaf's
* pulls as one device of its fingers, their drains about mid-supply.
* vddd is the row's: below VDD, above it, or 0 (VDDD off from the start: PD and PDB low).
*
* The states, 4 us each, the last microsecond of each read (the state's number, PD):
*   0  10-14 us  PD low: awake, PDN at VDD and PDX at VSS
*   1  14-18 us  PD high: power-down, PDN at VSS and PDX at VDD
*   2  18-22 us  PD low: awake
*   3  22-23 us  VDDD falls to 0 with PD low (VDDD lost while awake), read over 26-27 us: the
*                fail-safe powers the part down
* With VDDD off every state is power-down. In each state the bench reads pd_drv's mean current on
* VDD (idd_state_ua) and the worst distance of PDN and PDX from their rails; idd_ua, the largest
* current of the four states, is printed only if both outputs of every state are within 10 mV of
* their rails.
.include spice/wealdamp.spice
.include build/xschem/gain_drv.sub.spice
.param vddd={vdd}

* VDD ramps over 10 us; pd_drv and the loads each on their own meter
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 0.5
vmpd vdd vdd_pd 0
vmload vdd vdd_load 0

* the control block's PD and PDB on VDDD, which ramps with VDD, through 1 kohm, 1 ns edges; PDB,
* high at 22 us, falls with VDDD over 22 to 23 us
vpd pds 0 pwl(0 0 14u 0 14.001u {vddd} 18u {vddd} 18.001u 0)
vpdb pdbs 0 pwl(0 0 10u {vddd} 14u {vddd} 14.001u 0 18u 0 18.001u {vddd} 22u {vddd} 23u 0)
rpd pds pd 1k
rpdb pdbs pdb 1k

xdut vdd_pd 0 pd pdb pdn pdx pd_drv
xpwires pdn pdx 0 pd_wires

* gain_drv at gain 4 from VDDD (its pin high and the others' complements high with VDDD)
vgh gh 0 pwl(0 0 10u {vddd} 22u {vddd} 23u 0)
rs4 gh s4 1k
rs1b gh s1b 1k
rs2b gh s2b 1k
rs8b gh s8b 1k
rs1 s1 0 1k
rs2 s2 0 1k
rs8 s8 0 1k
rs4b s4b 0 1k
xsel vdd_load 0 s1 s2 s4 s8 s1b s2b s4b s8b pdn s1n s1p s2n s2p s4n s4p s8n s8p gain_drv
xgwires s1n s1p s2n s2p s4n s4p s8n s8p 0 gain_wires

* the pulls: pfets from VDD on PDN, nfets to VSS on PDX, each leaf's as one device of W 1 fingers,
* drains through 10 kohm to mid-supply; bias's sense switch between two nodes through 100 kohm
vmid mids 0 pwl(0 0 10u {vdd/2})
rpa dpa mids 10k
rpb dpb mids 10k
rpc dpc mids 10k
rxa dxa mids 10k
rxb dxb mids 10k
rxc dxc mids 10k
rsw1 dsw1 mids 100k
rsw2 dsw2 mids 100k
xpbias dpa pdn vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.5 W=3 nf=3 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xpota dpb pdn vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xpcmfb dpc pdn vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xxbias dxa pdx 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xxota dxb pdx 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=11 nf=11 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xxcmfb dxc pdx 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xsw dsw1 pdx dsw2 vdd_load sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
save vmpd#branch pdn pdx vdd pdbs
tran 2n 27u 0 10n
* each state's window (its last microsecond) and whether it is powered down
compose tend values 14e-6 18e-6 22e-6 27e-6
compose down values 0 1 0 1
meas tran vddd_on max v(pdbs) from=10e-6 to=14e-6
meas tran vdd_v avg v(vdd) from=13e-6 to=14e-6
let idd_max = -1
let err_max = 0
let k = 0
while k < 4
  let t1 = tend[k]
  let t0 = t1 - 1e-6
  meas tran ik avg i(vmpd) from=$&t0 to=$&t1
  let idd_state_ua = 1e6*ik
  print idd_state_ua
  if idd_state_ua > idd_max
    let idd_max = idd_state_ua
  end
  let d = down[k]
  if vddd_on < 0.5
    let d = 1
  end
  meas tran nl min v(pdn) from=$&t0 to=$&t1
  meas tran nh max v(pdn) from=$&t0 to=$&t1
  meas tran xl min v(pdx) from=$&t0 to=$&t1
  meas tran xh max v(pdx) from=$&t0 to=$&t1
  * power-down: PDN at VSS and PDX at VDD; awake, the reverse
  if d eq 1
    let e1 = nh
    let e2 = vdd_v - xl
  else
    let e1 = vdd_v - nl
    let e2 = xh
  end
  let err = e1
  if e2 > err
    let err = e2
  end
  let level_state_mv = 1000*err
  print level_state_mv
  if err > err_max
    let err_max = err
  end
  let k = k + 1
end
let level_err_mv = 1000*err_max
print level_err_mv
if err_max <= 0.01
  let idd_ua = idd_max
  print idd_ua
else
  echo an output further than 10 mV from its rail in some state: no figure
end
.endc
.end

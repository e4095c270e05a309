wealdamp gain_drv_alone: gain_drv's static current on VDD and its outputs' levels in each pin state, the pins from VDDD
* gain_drv under test (extracted in signoff/gain_drv.toml) from a 10 us ramp of VDD and VDDD together,
* its pins and their complements from VDDD through 1 kohm with 1 ns edges, PDN from pd_drv (whose
* PD and PDB come from VDDD the same way), its outputs into fbnet's transmission gates and boost's
* switches with the wires between (spice/wealdamp.spice, gain_wires). pd_drv, fbnet and boost are not
* cells of this configuration: their schematic netlists come in from build/xschem (make netlist).
* vddd is the row's: below VDD, above it, or 0 (VDDD off from the start: every pin low).
*
* The pin states, 4 us each, the last microsecond of each read (the state's number, its code):
*   0  10-14 us  every gain pin low, PD low: the control block in reset; the gain-4 path closes
*   1  14-18 us  S1 (gain 1)        2  18-22 us  S2        3  22-26 us  S4        4  26-30 us  S8
*   5  30-34 us  PD high with S8 held: power-down, every path open
*   6  34-38 us  PD low with S1: awake at gain 1
*   7  38-39 us  VDDD falls to 0 with S1 held (VDDD lost while awake), read over 42-43 us:
*                pd_drv's fail-safe powers the part down, every path open
* With VDDD off every state is power-down. In each state the bench reads gain_drv's mean current
* on VDD (idd_stN_ua) and the worst distance of its eight outputs from their rails (SkP at VSS and
* SkN at VDD for the gain chosen, the reverse for the others); idd_ua, the largest current of the
* eight states, is printed only if every output of every state is within 10 mV of its rail.
.include spice/wealdamp.spice
.include build/xschem/pd_drv.sub.spice
.include build/xschem/fbnet.sub.spice
.include build/xschem/boost.sub.spice
.param vddd={vdd}

* VDD ramps over 10 us; gain_drv, pd_drv and the loads each on their own meter
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 0.5
vmdrv vdd vdd_drv 0
vmpd vdd vdd_pd 0
vmload vdd vdd_load 0

* the control block's pins on VDDD, which ramps with VDD: each pin and its complement through
* 1 kohm, 1 ns edges; every pin high at 38 us falls with VDDD over 38 to 39 us
vs1 s1s 0 pwl(0 0 14u 0 14.001u {vddd} 18u {vddd} 18.001u 0 34u 0 34.001u {vddd} 38u {vddd} 39u 0)
vs1b s1bs 0 pwl(0 0 10u {vddd} 14u {vddd} 14.001u 0 18u 0 18.001u {vddd} 34u {vddd} 34.001u 0)
vs2 s2s 0 pwl(0 0 18u 0 18.001u {vddd} 22u {vddd} 22.001u 0)
vs2b s2bs 0 pwl(0 0 10u {vddd} 18u {vddd} 18.001u 0 22u 0 22.001u {vddd} 38u {vddd} 39u 0)
vs4 s4s 0 pwl(0 0 22u 0 22.001u {vddd} 26u {vddd} 26.001u 0)
vs4b s4bs 0 pwl(0 0 10u {vddd} 22u {vddd} 22.001u 0 26u 0 26.001u {vddd} 38u {vddd} 39u 0)
vs8 s8s 0 pwl(0 0 26u 0 26.001u {vddd} 34u {vddd} 34.001u 0)
vs8b s8bs 0 pwl(0 0 10u {vddd} 26u {vddd} 26.001u 0 34u 0 34.001u {vddd} 38u {vddd} 39u 0)
vpd pds 0 pwl(0 0 30u 0 30.001u {vddd} 34u {vddd} 34.001u 0)
vpdb pdbs 0 pwl(0 0 10u {vddd} 30u {vddd} 30.001u 0 34u 0 34.001u {vddd} 38u {vddd} 39u 0)
rs1 s1s s1 1k
rs1b s1bs s1b 1k
rs2 s2s s2 1k
rs2b s2bs s2b 1k
rs4 s4s s4 1k
rs4b s4bs s4b 1k
rs8 s8s s8 1k
rs8b s8bs s8b 1k
rpd pds pd 1k
rpdb pdbs pdb 1k

xdut vdd_drv 0 s1 s2 s4 s8 s1b s2b s4b s8b pdn s1n s1p s2n s2p s4n s4p s8n s8p gain_drv
xpd vdd_pd 0 pd pdb pdn pdx pd_drv
xpwires pdn pdx 0 pd_wires
xgwires s1n s1p s2n s2p s4n s4p s8n s8p 0 gain_wires

* the loads: fbnet's transmission gates with every signal terminal about mid-supply (its pins and
* outputs through 100 ohm, the summing nodes through the network), boost's switches with IBN held
* at VDD (its legs off), both on the loads' meter
vmid mids 0 pwl(0 0 10u {vdd/2})
rinp mids inp 100
rinn mids inn 100
rvop mids vop 100
rvon mids von 100
xfb inp inn vip vin vop von vdd_load 0 s1n s1p s2n s2p s4n s4p s8n s8p fbnet
xboost vdd_load 0 vop von vdd_load s1n s2n boost

.control
save vmdrv#branch s1n s1p s2n s2p s4n s4p s8n s8p vdd s1bs
tran 2n 43u 0 10n
* each state's window (its last microsecond) and its code: the gain chosen, 0 for power-down
compose tend values 14e-6 18e-6 22e-6 26e-6 30e-6 34e-6 38e-6 43e-6
compose code values 4 1 2 4 8 0 1 0
meas tran vddd_on max v(s1bs) from=10e-6 to=14e-6
meas tran vdd_v avg v(vdd) from=13e-6 to=14e-6
let idd_max = -1
let err_max = 0
let k = 0
while k < 8
  let t1 = tend[k]
  let t0 = t1 - 1e-6
  meas tran ik avg i(vmdrv) from=$&t0 to=$&t1
  let idd_state_ua = 1e6*ik
  print idd_state_ua
  if idd_state_ua > idd_max
    let idd_max = idd_state_ua
  end
  * the gain chosen: none with VDDD off (every state powered down)
  let g = code[k]
  if vddd_on < 0.5
    let g = 0
  end
  * the chosen gain's path closed (SkP at VSS, SkN at VDD), every other open (the reverse)
  let err = 0
  meas tran pl min v(s1p) from=$&t0 to=$&t1
  meas tran ph max v(s1p) from=$&t0 to=$&t1
  meas tran nl min v(s1n) from=$&t0 to=$&t1
  meas tran nh max v(s1n) from=$&t0 to=$&t1
  if g eq 1
    let e1 = ph
    let e2 = vdd_v - nl
  else
    let e1 = vdd_v - pl
    let e2 = nh
  end
  if e1 > err
    let err = e1
  end
  if e2 > err
    let err = e2
  end
  meas tran pl min v(s2p) from=$&t0 to=$&t1
  meas tran ph max v(s2p) from=$&t0 to=$&t1
  meas tran nl min v(s2n) from=$&t0 to=$&t1
  meas tran nh max v(s2n) from=$&t0 to=$&t1
  if g eq 2
    let e1 = ph
    let e2 = vdd_v - nl
  else
    let e1 = vdd_v - pl
    let e2 = nh
  end
  if e1 > err
    let err = e1
  end
  if e2 > err
    let err = e2
  end
  meas tran pl min v(s4p) from=$&t0 to=$&t1
  meas tran ph max v(s4p) from=$&t0 to=$&t1
  meas tran nl min v(s4n) from=$&t0 to=$&t1
  meas tran nh max v(s4n) from=$&t0 to=$&t1
  if g eq 4
    let e1 = ph
    let e2 = vdd_v - nl
  else
    let e1 = vdd_v - pl
    let e2 = nh
  end
  if e1 > err
    let err = e1
  end
  if e2 > err
    let err = e2
  end
  meas tran pl min v(s8p) from=$&t0 to=$&t1
  meas tran ph max v(s8p) from=$&t0 to=$&t1
  meas tran nl min v(s8n) from=$&t0 to=$&t1
  meas tran nh max v(s8n) from=$&t0 to=$&t1
  if g eq 8
    let e1 = ph
    let e2 = vdd_v - nl
  else
    let e1 = vdd_v - pl
    let e2 = nh
  end
  if e1 > err
    let err = e1
  end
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
  echo an output further than 10 mV from its rail in some pin state: no figure
end
.endc
.end

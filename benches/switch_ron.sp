wealdamp switch_ron: each transmission gate's on-resistance against its units, over the pins' common-mode range
.include spice/wealdamp.spice
.include spice/adc_load.spice
.include benches/pins.inc
.param pins_ramp=1
* a gate drops a few mV of a node near 1 V: solve the nodes to ~10 uV
.options reltol=1e-5

* supply and vcm ramp together over 10 us, as from the chip's regulator and the adc reference
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 0.5
vref vcmsrc 0 pwl(0 0 10u {vdd/2})
rref vcmsrc vcm 100

* pins' common mode at vcm + shift, ramped twice from -0.2 to +0.5 v at 7 mV/us (30 to 130 us,
* 150 to 250 us), slow enough to stand for a dc sweep (half the rate moves no figure by 0.1 %).
* a dc sweep is not used: every point of one needs gmin stepping, and at ss_cold some points
* fall back on ngspice's transient operating point, which leaves the loop open there.
* a differential of 0.4/gset keeps a few ua in every gate where the common mode alone gives
* none. it changes sign between the ramps, and each side is read from the ramp that adds to
* its current
vmid mid 0 pwl(0 0 10u {vdd/2})
vshift cms mid pwl(0 0 10u 0 15u -0.2 30u -0.2 130u 0.5 135u -0.2 150u -0.2 250u 0.5)
vdp sp cms pwl(0 0 10u {0.2/gset} 130u {0.2/gset} 135u {-0.2/gset})
vdn sn cms pwl(0 0 10u {-0.2/gset} 130u {-0.2/gset} 135u {0.2/gset})
rsp sp inp 100
rsn sn inn 100

xdut vdd 0 inp inn outp outn vcm s1 s2 s4 s8 pd s1b s2b s4b s8b pdb wealdamp
xload outp outn 0 adc_load

.csparam gsel={gset}

.control
let gain_ok = (gsel eq 1) + (gsel eq 2) + (gsel eq 4) + (gsel eq 8)
set path = f4
if gsel = 1
  set path = f1
end
if gsel = 2
  set path = f2
end
if gsel = 8
  set path = f8
end
tran 0.5u 250u 30u 0.2u
linearize

* fraction of each gate against its unit, from the voltages across both at one current
let vsum_p = v(xdut.xblk.vin)
let vsum_n = v(xdut.xblk.vip)
let i_p = (v(sp) - v(inp))/100
let i_n = (v(sn) - v(inn))/100
let x_in_p = (v(xdut.xblk.xfb.rip) - vsum_p)/(v(inp) - v(xdut.xblk.xfb.rip))
let x_in_n = (v(xdut.xblk.xfb.rin) - vsum_n)/(v(inn) - v(xdut.xblk.xfb.rin))
let x_path_p = (v(xdut.xblk.xfb.{$path}p) - vsum_p)/(v(outp) - v(xdut.xblk.xfb.{$path}p))
let x_path_n = (v(xdut.xblk.xfb.{$path}n) - vsum_n)/(v(outn) - v(xdut.xblk.xfb.{$path}n))
let ron_in_p = (v(xdut.xblk.xfb.rip) - vsum_p)/i_p
let ron_in_n = (v(xdut.xblk.xfb.rin) - vsum_n)/i_n
let ron_path_p = (vsum_p - v(xdut.xblk.xfb.{$path}p))/i_p
let ron_path_n = (vsum_n - v(xdut.xblk.xfb.{$path}n))/i_n
let cm_err = (v(outp) + v(outn))/2 - v(vcm)
let tail = v(xdut.xblk.xota.tail)

* 0.5 us steps from 30 us: ramp a at 0 to 200, ramp b at 240 to 440, 3.5 mV of shift a step
* each side from the ramp in which its gates carry more current
let use_p = abs(i_p[0,200]) ge abs(i_p[240,440])
let use_n = abs(i_n[0,200]) ge abs(i_n[240,440])
let xip = use_p*x_in_p[0,200] + (1 - use_p)*x_in_p[240,440]
let xin = use_n*x_in_n[0,200] + (1 - use_n)*x_in_n[240,440]
let xfp = use_p*x_path_p[0,200] + (1 - use_p)*x_path_p[240,440]
let xfn = use_n*x_path_n[0,200] + (1 - use_n)*x_path_n[240,440]
let ron_ip = use_p*ron_in_p[0,200] + (1 - use_p)*ron_in_p[240,440]
let ron_in = use_n*ron_in_n[0,200] + (1 - use_n)*ron_in_n[240,440]
let ron_fp = use_p*ron_path_p[0,200] + (1 - use_p)*ron_path_p[240,440]
let ron_fn = use_n*ron_path_n[0,200] + (1 - use_n)*ron_path_n[240,440]
let vsp = use_p*vsum_p[0,200] + (1 - use_p)*vsum_p[240,440]
let vsn = use_n*vsum_n[0,200] + (1 - use_n)*vsum_n[240,440]
let ip_low = vecmin(use_p*abs(i_p[0,200]) + (1 - use_p)*abs(i_p[240,440]))
let in_low = vecmin(use_n*abs(i_n[0,200]) + (1 - use_n)*abs(i_n[240,440]))
let i_low = ip_low - (ip_low gt in_low)*(ip_low - in_low)

* operating window over both ramps
let cm_a = vecmax(abs(cm_err[0,200]))
let cm_b = vecmax(abs(cm_err[240,440]))
let vocm_err_mv = 1000*(cm_a + (cm_b gt cm_a)*(cm_b - cm_a))
let loop_a = vecmax(abs(vsum_p[0,200] - vsum_n[0,200]))
let loop_b = vecmax(abs(vsum_p[240,440] - vsum_n[240,440]))
let loop_err_mv = 1000*(loop_a + (loop_b gt loop_a)*(loop_b - loop_a))
let tail_a = vecmin(tail[0,200])
let tail_b = vecmin(tail[240,440])
let tail_min_v = tail_a - (tail_a gt tail_b)*(tail_a - tail_b)
let tail_a = vecmax(tail[0,200])
let tail_b = vecmax(tail[240,440])
let tail_max_v = tail_a + (tail_b gt tail_a)*(tail_b - tail_a)
print vocm_err_mv loop_err_mv tail_min_v tail_max_v

* a fraction outside 0 to 1 is a gate or a path that carries no current of its own
let x_low = vecmin(xip)
let x_low = x_low - (x_low gt vecmin(xin))*(x_low - vecmin(xin))
let x_low = x_low - (x_low gt vecmin(xfp))*(x_low - vecmin(xfp))
let x_low = x_low - (x_low gt vecmin(xfn))*(x_low - vecmin(xfn))
let x_high = vecmax(xip) + vecmax(xin) + vecmax(xfp) + vecmax(xfn)

if gain_ok > 0 & vocm_err_mv < 50 & loop_err_mv < 10 & tail_min_v > 0.03 & tail_max_v < 1.2 & i_low > 1e-6 & x_low > 0 & x_high < 1
  let pick = vecmax(xip) ge vecmax(xin)
  let x_in_max_pct = 100*(pick*vecmax(xip) + (1 - pick)*vecmax(xin))
  let pick = vecmax(xfp) ge vecmax(xfn)
  let x_path_max_pct = 100*(pick*vecmax(xfp) + (1 - pick)*vecmax(xfn))
  let pick = x_in_max_pct ge x_path_max_pct
  let x_max_pct = pick*x_in_max_pct + (1 - pick)*x_path_max_pct
  let pick = xip[0] ge xin[0]
  let x_in_lo_pct = 100*(pick*xip[0] + (1 - pick)*xin[0])
  let pick = xip[200] ge xin[200]
  let x_in_hi_pct = 100*(pick*xip[200] + (1 - pick)*xin[200])
  let pick = xfp[0] ge xfn[0]
  let x_path_lo_pct = 100*(pick*xfp[0] + (1 - pick)*xfn[0])
  let pick = xfp[200] ge xfn[200]
  let x_path_hi_pct = 100*(pick*xfp[200] + (1 - pick)*xfn[200])
  let pick = vecmax(ron_ip) ge vecmax(ron_in)
  let ron_in_max_ohm = pick*vecmax(ron_ip) + (1 - pick)*vecmax(ron_in)
  let pick = vecmax(ron_fp) ge vecmax(ron_fn)
  let ron_path_max_ohm = pick*vecmax(ron_fp) + (1 - pick)*vecmax(ron_fn)

  * summing node where the largest fraction stands
  let at_ip = 100*xip ge x_max_pct
  let at_in = 100*xin ge x_max_pct
  let at_fp = 100*xfp ge x_max_pct
  let at_fn = 100*xfn ge x_max_pct
  let hits = mean(at_ip) + mean(at_in) + mean(at_fp) + mean(at_fn)
  let vsum_max_v = (mean(at_ip*vsp) + mean(at_in*vsn) + mean(at_fp*vsp) + mean(at_fn*vsn))/hits
  print x_in_max_pct x_path_max_pct x_max_pct
  print x_in_lo_pct x_in_hi_pct x_path_lo_pct x_path_hi_pct
  print vsum_max_v ron_in_max_ohm ron_path_max_ohm
else
  echo no figures: no such gain or ramps outside the operating window or gate current under 1 ua or fraction outside 0 to 1
end
.endc
.end

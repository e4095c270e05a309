wealdamp gain_mm: closed-loop gain error and CMRR at 1 kHz at gains 1 and 8, one mismatch sample a run
.include spice/wealdamp.spice
.include spice/adc_load.spice
.include benches/pins.inc

vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
vref vcmsrc 0 {vdd/2}
rref vcmsrc vcm 100
* the pins from 100 ohm a side about VCM: vdp and vdn carry the differential step, the
* common-mode source vic the 1 kHz common mode (ac 0.1 V) of the CMRR run
vic ic 0 dc {vdd/2} ac 0.1
vdp sp ic dc 0 ac 0
vdn ic sn dc 0 ac 0
rsp sp inp 100
rsn sn inn 100

xdut vdd 0 inp inn outp outn vcm s1 s2 s4 s8 pd s1b s2b s4b s8b pdb wealdamp
xload outp outn 0 adc_load

* the supply ramp that gives the operating point (optran) integrates with gear: with trapezoidal steps
* the extracted leaves' capacitors rang on at its end in one mismatch sample of 50 at ss_cold, and
* newton's fallback took that moving state (0.25 or 0.89 mA against 0.43 mA from a true ramp);
* no analysis here is a transient, so nothing else moves
.options method=gear
.control
* one sample's gain and CMRR at gain 1, then at gain 8 (alterparam keeps the sample's mismatch)
foreach g 1 8
  alterparam gset = $g
  reset
  * every operating point comes from a 10 us supply ramp, as at power-up (reset clears optran)
  optran 0 0 0 100n 40u 10u
  * a 0.2 V step of the differential output: 0.2 V over G at the sources, half either side of zero
  * (each analysis opens a plot of its own: what crosses them is held in variables)
  let half = 0.05/$g
  set half = "$&half"
  alter vdp dc = $half
  alter vdn dc = $half
  op
  let vod = v(outp) - v(outn)
  let vid = v(inp) - v(inn)
  set vod_hi = "$&vod"
  set vid_hi = "$&vid"
  let vocm_err_mv = 1000*((v(outp)+v(outn))/2 - v(vcm))
  let tail_v = v(xdut.xblk.xota.tail)
  print vocm_err_mv tail_v
  set ok = 0
  if abs(vocm_err_mv) < 50 & tail_v > 0.03 & tail_v < 1.2
    set ok = 1
  end
  alter vdp dc = -$half
  alter vdn dc = -$half
  op
  let vod = v(outp) - v(outn)
  let vid = v(inp) - v(inn)
  * the inverting gain from the pins (after their 100 ohm) to the outputs, against the code's gain G
  let gain = -($vod_hi - vod)/($vid_hi - vid)
  let g{$g}_err_pct = 100*(gain/$g - 1)
  if $ok
    print g{$g}_err_pct
    * CMRR at 1 kHz: the code's gain over the common mode's gain to the differential output
    alter vdp dc = 0
    alter vdn dc = 0
    ac lin 1 1k 1k
    let acm = abs(v(outp) - v(outn))/0.1
    let g{$g}_cmrr_db = 20*log10($g/acm)
    print g{$g}_cmrr_db
  else
    echo operating point outside its window at gain $g: no figures
  end
end
.endc
.end

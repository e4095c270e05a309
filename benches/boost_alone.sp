wealdamp boost_alone: the boost legs' currents at gains 1 and 2 and their off state at gains 4 and 8, fed from the bias leaf and gain_drv

* boost under test, its gate reference IBN from the bias leaf on the ota's pfet reference, its
* switches from gain_drv, as in spice/wealdamp.spice; bias, gain_drv and pd_drv are not cells of
* this configuration: their schematic netlists come in from build/xschem (make netlist)
.include spice/wealdamp.spice
.include benches/pins.inc
.include build/xschem/pd_drv.sub.spice
.include build/xschem/bias.sub.spice
.include build/xschem/gain_drv.sub.spice

* the outputs' level during the run, from VDD/2: the row runs at the peaks of the full swing,
* +0.4 V (where the legs have the least VSD and the drive analysis needs their current) and
* -0.4 V (the most VSD and current, which the output nfet then has to sink)
.param vout=0

vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
xpd vdd 0 pd pdb pdn pdx pd_drv
xbias vdd 0 ibn ibp ibc pdn pdx bias
xsel vdd 0 s1 s2 s4 s8 s1b s2b s4b s8b pdn s1n s1p s2n s2p s4n s4p s8n s8p gain_drv
xgwires s1n s1p s2n s2p s4n s4p s8n s8p 0 gain_wires
xpwires pdn pdx 0 pd_wires
* the bias leaf's other outputs into resistors: IBP sources 10 uA, IBC 10 uA
ribp ibp 0 50k
ribc ibc 0 50k

* IBN's load in the ota: its pfet reference diode (vmref reads its current) and the gates of the
* six pfets that copy it, their drains held near mid-supply
vmref vdd refs 0
xref ibn ibn refs vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xtf dtf ibn vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdr ddr ibn vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xsaa dsaa ibn vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1.6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xsag dsag ibn vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1.6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xsba dsba ibn vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1.6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xsbg dsbg ibn vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1.6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
rtf dtf mid 10k
rdr ddr mid 10k
rsaa dsaa mid 100k
rsag dsag mid 100k
rsba dsba mid 100k
rsbg dsbg mid 100k
vmid mid 0 {vdd/2}

* the outputs held at VDD/2 + vout through 100 ohm each; vmop and vmon read the legs' currents
xdut vdd 0 op on ibn s1n s2n boost
vmop op hop 0
vmon on hon 0
rhop hop hsrc 100
rhon hon hsrc 100
vhold hsrc 0 {vdd/2 + vout}

.control
* one operating point a gain: gset chooses the gain pin (benches/pins.inc)
foreach g 1 2 4 8
  alterparam gset = $g
  reset
  op
  let ip = 1e6*i(vmop)
  let in = 1e6*i(vmon)
  let ir = 1e6*i(vmref)
  let vibn = v(ibn)
  set ip_$g = "$&ip"
  set in_$g = "$&in"
  set ir_$g = "$&ir"
  set vibn_$g = "$&vibn"
end
let iref_ua = $ir_4
let ibn_v = $vibn_4
let leg_g1_vop_ua = $ip_1
let leg_g1_von_ua = $in_1
let leg_g2_vop_ua = $ip_2
let leg_g2_von_ua = $in_2
let leg_off_ua = max(max(abs($ip_4), abs($in_4)), max(abs($ip_8), abs($in_8)))
print iref_ua ibn_v leg_g1_vop_ua leg_g1_von_ua leg_g2_vop_ua leg_g2_von_ua leg_off_ua
* the row's figure: at the positive peak the smaller side (against the need), at the negative
* peak the larger (against what the output nfet can sink)
let vout_v = v(hsrc) - v(vsrc)/2
if vout_v >= 0
  let leg_g1_ua = min(leg_g1_vop_ua, leg_g1_von_ua)
else
  let leg_g1_ua = max(leg_g1_vop_ua, leg_g1_von_ua)
end
* printed only if the reference is fed (the ota's 10 uA within a factor 2), gain 2's legs give
* the 5 uA that its positive peak needs and no more than gain 1 may (250 uA), and the legs are
* off at gains 4 and 8 (0.1 uA a side: nothing on the gain-4 supply row)
let g2lo = min(leg_g2_vop_ua, leg_g2_von_ua)
let g2hi = max(leg_g2_vop_ua, leg_g2_von_ua)
if iref_ua > 5 & iref_ua < 20 & g2lo >= 5 & g2hi <= 250 & leg_off_ua <= 0.1
  print leg_g1_ua
else
  echo legs outside their window at gain 2 or at gains 4 and 8, or IBN not fed: no figure
end
.endc
.end

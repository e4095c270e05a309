wealdamp model_fbnet: the feedback network's resistances and lead capacitor at the corner, for the model
* fbnet alone with its pins at the closed loop's own levels: the summing nodes at VCM,
* 50 mV across each Rin and 200 mV across each Rf (half a 0.5 V differential output step)
* the sources are this bench's meters: the network's own resistors and switches carry the current
.include benches/pins.inc
vsup vdd 0 {vdd}

xpd vdd 0 pd pdb pdn pdx pd_drv
xsel vdd 0 s1 s2 s4 s8 s1b s2b s4b s8b pdn s1n s1p s2n s2p s4n s4p s8n s8p gain_drv
xfb inp inn vip vin vop von vdd 0 s1n s1p s2n s2p s4n s4p s8n s8p fbnet

vinp inp 0 {vdd/2 + 0.05}
vinn inn 0 {vdd/2 - 0.05}
vvip vip 0 {vdd/2}
vvin vin 0 {vdd/2}
vvop vop 0 dc {vdd/2 - 0.2} ac 0.5
vvon von 0 dc {vdd/2 + 0.2} ac 0.5 180

.control
op
* Rin from INP to VIN and from INN to VIP; Rf from VIN to VOP and from VIP to VON
let rin_p = 0.05/(-i(vinp))
let rin_n = -0.05/(-i(vinn))
let rf_p = -0.2/(-i(vvop))
let rf_n = 0.2/(-i(vvon))
let rin_ohm = (rin_p + rin_n)/2
let rf_ohm = (rf_p + rf_n)/2
let rf_over_rin = rf_ohm/rin_ohm
print rin_ohm rf_ohm rf_over_rin
* cf: the output-to-summing-node admittance's imaginary part over omega at 1 mhz, where
* omega rf cf is 0.05 (at tt it reads the same from 1 khz to 10 mhz within 0.01 %); the
* summing node's and the output's capacitance to ground land in the held sources, not here
ac lin 1 1meg 1meg
let cf_p = imag(i(vvin)/v(vop))/(2*pi*real(frequency))
let cf_n = imag(i(vvip)/v(von))/(2*pi*real(frequency))
let cf_ff = 1e15*(cf_p + cf_n)/2
print cf_ff
.endc
.end

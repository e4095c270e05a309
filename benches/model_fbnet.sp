wealdamp model_fbnet: the feedback network's resistances at the corner, for the model's gain
* fbnet alone with its pins at the closed loop's own levels: the summing nodes at VCM,
* 50 mV across each Rin and 200 mV across each Rf (half a 0.5 V differential output step)
* the sources are this bench's meters: the network's own resistors carry the current

xfb inp inn vip vin vop von 0 fbnet

vinp inp 0 {vdd/2 + 0.05}
vinn inn 0 {vdd/2 - 0.05}
vvip vip 0 {vdd/2}
vvin vin 0 {vdd/2}
vvop vop 0 {vdd/2 - 0.2}
vvon von 0 {vdd/2 + 0.2}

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
.endc
.end

wealdamp fullscale: the closed loop on a full-scale 1.6 V differential output step, both directions
.include spice/wealdamp.spice
.include spice/adc_load.spice
* 0.4 V differential at the sources through 100 ohm, 1 ns edges
.param vstep=0.4
.include benches/step.inc
.end

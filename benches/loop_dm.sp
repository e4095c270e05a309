wealdamp loop_dm: differential loop gain, broken at the ota outputs
.include spice/wealdamp.spice
.include spice/adc_load.spice
.control
set inj_phase = 180
.endc
.include benches/loop_break.inc
.end

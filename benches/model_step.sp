wealdamp model_step: the transistor closed loop on a 0.5 V differential output step, both directions
.include spice/wealdamp.spice
.include spice/adc_load.spice
* 0.125 V differential at the sources, 0.5 V at the outputs: the model runs the same step;
* benches/model.py runs this deck also with vstep 0.0625 and 0.4 (0.25 and 1.6 V at the outputs)
.param vstep=0.125
.include benches/step.inc
.end

* the control pins as the control block's drivers give them: 1 kohm and the supply's ramp
* the gain pins, one-hot: gset is the gain chosen, 1, 2, 4 or 8, or 0 for every pin low, where gain_drv closes the gain-4 path;
* a deck whose supply ramps from 0 sets pins_ramp=1
.param gset=4 pins_ramp=0
.param gexp={gset==0 ? 4 : gset}
.param on1={vdd*(gset==1)} on2={vdd*(gset==2)} on4={vdd*(gset==4)} on8={vdd*(gset==8)}
vsel1 sel1 0 dc {on1} pwl(0 {on1*(1-pins_ramp)} 10u {on1})
vsel2 sel2 0 dc {on2} pwl(0 {on2*(1-pins_ramp)} 10u {on2})
vsel4 sel4 0 dc {on4} pwl(0 {on4*(1-pins_ramp)} 10u {on4})
vsel8 sel8 0 dc {on8} pwl(0 {on8*(1-pins_ramp)} 10u {on8})
rsel1 sel1 s1 1k
rsel2 sel2 s2 1k
rsel4 sel4 s4 1k
rsel8 sel8 s8 1k
* the power-down pin: low, unless a deck sets pd_hi (PD high for pd_width from pd_t0, every pd_period)
.param pd_hi=0 pd_t0=1 pd_width=1 pd_period=2
vpd pdsrc 0 pulse(0 {pd_hi} {pd_t0} 1n 1n {pd_width} {pd_period})
rpd pdsrc pd 1k

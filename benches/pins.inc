* the control pins as the control block's drivers give them: each pin and its complement (S1B to S8B,
* PDB) at the levels of the logic's supply VDDD, through 1 kohm with 1 ns edges; vddd is the corner's
* vdd unless a deck or a row sets it apart (the supply splits, or 0 for VDDD off: every pin low);
* vddd_t0 turns VDDD off, after any ramp: every pin falls to 0 over 1 us from it
* the gain pins, one-hot: gset is the gain chosen, 1, 2, 4 or 8, or 0 for every pin low, where gain_drv closes the gain-4 path;
* a deck whose supply ramps from 0 sets pins_ramp=1, and VDDD ramps with it
.param gset=4 pins_ramp=0 vddd={vdd} vddd_t0=1
.param gexp={gset==0 ? 4 : gset}
.param on1={vddd*(gset==1)} on2={vddd*(gset==2)} on4={vddd*(gset==4)} on8={vddd*(gset==8)}
.param off1={vddd-on1} off2={vddd-on2} off4={vddd-on4} off8={vddd-on8}
vsel1 sel1 0 dc {on1} pwl(0 {on1*(1-pins_ramp)} 10u {on1} {vddd_t0} {on1} {vddd_t0+1u} 0)
vsel2 sel2 0 dc {on2} pwl(0 {on2*(1-pins_ramp)} 10u {on2} {vddd_t0} {on2} {vddd_t0+1u} 0)
vsel4 sel4 0 dc {on4} pwl(0 {on4*(1-pins_ramp)} 10u {on4} {vddd_t0} {on4} {vddd_t0+1u} 0)
vsel8 sel8 0 dc {on8} pwl(0 {on8*(1-pins_ramp)} 10u {on8} {vddd_t0} {on8} {vddd_t0+1u} 0)
vsel1b sel1b 0 dc {off1} pwl(0 {off1*(1-pins_ramp)} 10u {off1} {vddd_t0} {off1} {vddd_t0+1u} 0)
vsel2b sel2b 0 dc {off2} pwl(0 {off2*(1-pins_ramp)} 10u {off2} {vddd_t0} {off2} {vddd_t0+1u} 0)
vsel4b sel4b 0 dc {off4} pwl(0 {off4*(1-pins_ramp)} 10u {off4} {vddd_t0} {off4} {vddd_t0+1u} 0)
vsel8b sel8b 0 dc {off8} pwl(0 {off8*(1-pins_ramp)} 10u {off8} {vddd_t0} {off8} {vddd_t0+1u} 0)
rsel1 sel1 s1 1k
rsel2 sel2 s2 1k
rsel4 sel4 s4 1k
rsel8 sel8 s8 1k
rsel1b sel1b s1b 1k
rsel2b sel2b s2b 1k
rsel4b sel4b s4b 1k
rsel8b sel8b s8b 1k
* the power-down pin: low, unless a deck sets pd_hi, PD's high level ({vddd}), for pd_width from pd_t0,
* every pd_period; PDB is VDDD less that pulse, two sources in series, so that it ramps and falls with
* VDDD (a deck that turns VDDD off leaves PD low)
.param pd_hi=0 pd_t0=1 pd_width=1 pd_period=2
vpd pdsrc 0 pulse(0 {pd_hi} {pd_t0} 1n 1n {pd_width} {pd_period})
rpd pdsrc pd 1k
vpdbr pdbr 0 dc {vddd} pwl(0 {vddd*(1-pins_ramp)} 10u {vddd} {vddd_t0} {vddd} {vddd_t0+1u} 0)
vpdbp pdbsrc pdbr pulse(0 {-pd_hi} {pd_t0} 1n 1n {pd_width} {pd_period})
rpdb pdbsrc pdb 1k

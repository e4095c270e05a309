wealdamp pd_supply: supply current in power-down, each block's strap apart, from a transient
* the part starts from a supply ramp with PD low, runs, and is powered down at 20 us with a signal
* at its pins; the currents are means over 45 to 50 us. Each strap of wealdamp_blocks has its own
* meter, so that a branch left on is named by its block; the bias's start-up devices are read apart.
* The pins come from VDDD (benches/pins.inc): a row may set vddd apart from vdd (the supply splits), 0
* (VDDD off from the start: every pin low, the part powered down by pd_drv alone), or turn it off at
* vddd_t0 with pd_hi=0 (VDDD lost while awake); the pin buffers' strap is read awake too
.include spice/wealdamp.spice
.include spice/adc_load.spice
.include benches/pins.inc
.param pins_ramp=1 pd_hi={vddd} pd_t0=20u pd_width=1 pd_period=2

vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 0.5
vbias vdd vdd_bias 0
vota vdd vdd_ota 0
vcmfb vdd vdd_cmfb 0
vboost vdd vdd_boost 0
vdrv vdd vdd_drv 0
vfb vdd vdd_fb 0
vref vcmsrc 0 pwl(0 0 10u {vdd/2})
rref vcmsrc vcm 100

* 0.1 v differential through 100 ohm: the inputs' sources must see no current in power-down beyond the
* open switches' leakage; icm_shift moves the pins' common mode off vcm, over -0.2 to +0.5 v
.param icm_shift=0
vsp sp 0 pwl(0 0 10u {vdd/2+icm_shift+0.05})
vsn sn 0 pwl(0 0 10u {vdd/2+icm_shift-0.05})
rsp sp inp 100
rsn sn inn 100

xdut vdd_bias vdd_ota vdd_cmfb vdd_boost vdd_drv vdd_fb 0 inp inn outp outn vcm s1 s2 s4 s8 pd s1b s2b s4b s8b pdb wealdamp_blocks
xload outp outn 0 adc_load

.tran 10n 50u 0 50n

* awake, before power-down: the bias on
.meas tran isup_on avg i(vsup) from=15u to=19u
.meas tran idd_on_ma param='-1000*isup_on'
.meas tran idrv_on avg i(vdrv) from=15u to=19u
.meas tran drivers_on_ua param='1e6*idrv_on'
* power-down
.meas tran isup_pd avg i(vsup) from=45u to=50u
.meas tran idd_pd_ua param='-1e6*isup_pd'
.meas tran ibias avg i(vbias) from=45u to=50u
.meas tran iota avg i(vota) from=45u to=50u
.meas tran icmfb avg i(vcmfb) from=45u to=50u
.meas tran iboost avg i(vboost) from=45u to=50u
.meas tran idrv avg i(vdrv) from=45u to=50u
.meas tran ifb avg i(vfb) from=45u to=50u
.meas tran bias_ua param='1e6*ibias'
.meas tran ota_ua param='1e6*iota'
.meas tran cmfb_amp_ua param='1e6*icmfb'
.meas tran boost_ua param='1e6*iboost'
.meas tran drivers_ua param='1e6*idrv'
.meas tran fbnet_wells_ua param='1e6*ifb'
* the start-up's branches are not read one by one: the bias is drawn, and its extraction renumbers the
* devices; the bias's strap (bias_ua) holds them all
* the inputs' sources, positive out of each source
.meas tran iinp avg i(vsp) from=45u to=50u
.meas tran iinn avg i(vsn) from=45u to=50u
.meas tran inputs_na param='1e9*max(abs(iinp),abs(iinn))'
.meas tran vout_pd_mv max par('max(v(outp),v(outn))') from=45u to=50u
.end

wealdamp ctrl_cosim: the control block's RTL (Icarus, d_cosim) driving the transistor circuit through wake-up and gain changes
* supply ramp over 10 us with the logic clocked and in reset (PD high); reset released at 10.11 us;
* en rises at 10.31 us with gain code 2 (gain 4); code 0 (gain 1) at 16.31 us and code 3 (gain 8) at
* 17.71 us, each 0.4 us after ready rose; en low from 19.11 to 22.11 us; the run ends 0.4 us after
* the last ready. cosim_ready.py reads each rise of ready from the trace: gains 4, 1, 8 and 8
.include spice/wealdamp.spice
.include spice/adc_load.spice

vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 0.5
vref vcmsrc 0 pwl(0 0 10u {vdd/2})
rref vcmsrc vcm 100

* 0.1 v differential at vcm through 100 ohm: 0.4, 0.1 and 0.8 v differential at gains 4, 1 and 8
vsp sp 0 pwl(0 0 10u {vdd/2+0.05})
vsn sn 0 pwl(0 0 10u {vdd/2-0.05})
rsp sp inp 100
rsn sn inn 100

xdut vdd 0 inp inn outp outn vcm s1 s2 s4 s8 pd s1b s2b s4b s8b pdb wealdamp
xload outp outn 0 adc_load

* the logic's supply, VDDD: the corner's vdd unless a run sets vddd apart, up before the analog
* supply ramps; the bridges' levels and the clock's and inputs' follow it
.param vddd={vdd}
vddd vddd 0 {vddd}

* the microcontroller's side, at VDDD's levels through 1 kohm: 50 MHz clock, rising edges at
* k x 20 ns; the others change 10 ns after a rising edge. the logic's pins, a few fF, are left out:
* their 10 ps pole under every clock edge would triple the run's time steps
* the clock runs from 0: in Icarus the RTL's reset acts on an edge, the first clock through the gate
.param tck=20n edge=1n
vclk clksrc 0 pulse(0 {vddd} 0 {edge} {edge} {tck/2-edge} {tck})
vrst rstsrc 0 pwl(0 0 10.11u 0 {10.11u+edge} {vddd})
ven ensrc 0 pwl(0 0 10.31u 0 {10.31u+edge} {vddd} 19.11u {vddd} {19.11u+edge} 0 22.11u 0 {22.11u+edge} {vddd})
* gain[1:0]: 2, then 0 at 16.31 us, then 3 at 17.71 us
vg1 g1src 0 pwl(0 {vddd} 16.31u {vddd} {16.31u+edge} 0 17.71u 0 {17.71u+edge} {vddd})
vg0 g0src 0 pwl(0 0 17.71u 0 {17.71u+edge} {vddd})
rclk clksrc clk 1k
rrst rstsrc rst_n 1k
ren ensrc en 1k
rg1 g1src gain1 1k
rg0 g0src gain0 1k

* the control block: its pins read at half of VDDD with no unknown band (0, x, 1 would be two
* rising edges in verilog); its outputs are logic cells' outputs, 1 ns edges at VDDD's levels
* through 1 kohm, each pin with its complement into the level shifters of gain_drv and pd_drv
aclkin [clk rst_n en gain1 gain0] [d_clk d_rst_n d_en d_gain1 d_gain0] ctrl_in
.model ctrl_in adc_bridge(in_low={vddd/2} in_high={vddd/2})
actrl [d_clk d_rst_n d_en d_gain1 d_gain0] [d_pd d_s1 d_s2 d_s4 d_s8 d_ready d_pdb d_s1b d_s2b d_s4b d_s8b]
+ null ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wealdamp_ctrl_cosim.vvp"]
actrlout [d_pd d_s1 d_s2 d_s4 d_s8 d_ready d_pdb d_s1b d_s2b d_s4b d_s8b]
+ [pdo s1o s2o s4o s8o readyo pdbo s1bo s2bo s4bo s8bo] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise={edge} t_fall={edge})
rpd pdo pd 1k
rs1 s1o s1 1k
rs2 s2o s2 1k
rs4 s4o s4 1k
rs8 s8o s8 1k
rpdb pdbo pdb 1k
rs1b s1bo s1b 1k
rs2b s2bo s2b 1k
rs4b s4bo s4b 1k
rs8b s8bo s8b 1k
rready readyo ready 1k
* the adc sequencer's pin and wire
cready ready 0 20f

* the clock's edges set the time steps, about 1,100 a microsecond, and the run's 3 to 4.5 minutes:
* reltol 1e-5 gave the same figures within 1e-5 % and 0.01 mV at tt for 8 % more steps
.options reltol=1e-4
.control
set wr_singlescale
save outp outn inp inn vcm ready vddd vsup#branch
tran 2n 28.1u 0 20n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let cm_err = (v(outp) + v(outn))/2 - v(vcm)
let ready_lvl = v(ready)/v(vddd)
* every digit of time: two steps after a clock edge can agree in the first ten
set numdgt=15
wrdata cosim_trace.txt vod vid cm_err ready_lvl
* supply current awake, at gain 8 after the last wake-up
meas tran isup_on avg i(vsup) from=27.8u to=28.1u
let idd_on_ma = -1000*isup_on
print idd_on_ma
.endc
.end

.subckt pd_drv VDD VSS PD PDN PDX

* the power-down pin's buffer on VDD: PDN low and PDX high in power-down (PD = 1)
* first inverter drives the pull pfets' gates in bias, ota and cmfb_amp and gain_drv's gates
* (~0.2 pF): a few ns, against the microseconds of a wake-up
XMI1P PDN PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
XMI1N PDN PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
* second inverter drives the pull nfets' gates and the start-up sense's series switch, ~0.1 pF
XMO1P PDX PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMO1N PDX PDN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends

.subckt pd_drv VDD VSS PD PDB PDN PDX

* the power-down pin's shifter and buffer on VDD: PDN low and PDX high in power-down (PD = 1)
* PD and PDB come from the control block on VDDD; a cross-coupled stage on VDD turns them into PDH
* (PD at VDD's levels) and PDL, its complement. A pin drives only nfet gates and the fail-safe's long
* pfets, so neither supply split leaves a short pfet half on: each state is held with no static current

* input nfets, from VSS: at VGS = VDDD (1.62 V) each sinks 0.33 to 0.38 mA against the latch pfet's
* 57 to 67 uA at VSG = VDD (1.98 V), five times over, so the stage flips at either split and corner
XMA PDL PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMB PDH PDB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
* latch pfets, cross-coupled on VDD: each pulls its node to VDD once the other input has pulled the
* opposite node low; L = 0.5 keeps them weak against the input nfets, W = 1 raises PDH into the
* first inverter's gate in well under 1 ns
XMC PDH PDL VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMD PDL PDH VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
* PDH high holds PDL at VSS when both pins are low, so that no node of the stage floats
XME PDL PDH VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1

* fail-safe: both pins low (VDDD off) pull PDH to VDD, into power-down, and the latch holds it there;
* with one pin high at VDDD one of the pair sees VSG = VDD - VDDD (0.36 V at most): at L = 2 the pair
* leaks 2 to 12 pA (ss, -40 C to ff, 85 C), where a pfet of L = 0.15 leaks ~0.3 uA. With PD high it
* pulls PDH the way the latch holds it; with PDB high XMB holds PDH low and takes that leak. With both
* pins low the pair gives 1.5 to 2 uA at 1.62 V into PDH, which then floats low (XMB and XMC off):
* nothing fights it, and power-down follows in 4 to 10 ns
XMF FS PD VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1
XMG PDH PDB FS VDD sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1

* first inverter drives the pull pfets' gates in bias, ota and cmfb_amp and gain_drv's gates
* (~0.2 pF): a few ns, against the microseconds of a wake-up
XMI1P PDN PDH VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
XMI1N PDN PDH VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
* second inverter drives the pull nfets' gates and the start-up sense's series switch, ~0.1 pF
XMO1P PDX PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMO1N PDX PDN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends

.subckt gain_drv VDD VSS S1 S2 S4 S8 S1B S2B S4B S8B PDN S1N S1P S2N S2P S4N S4P S8N S8P

* the gain pins and their complements come from the control block on VDDD; for each, a cross-coupled
* stage on VDD gives Ak (the pin at VDD's levels) and AkB; a pin drives only nfet gates, so neither
* supply split leaves a pfet half on, and each state is held with no static current. Both pins of a
* pair low (VDDD off) leave the stage as it was: pd_drv then powers the part down and PDN opens
* every path whatever the stages hold
* each gain's first stage is a NAND of its Ak with PDN: in power-down (PDN low) every path opens,
* so that the outputs, held at VSS, draw nothing from the inputs' sources through the network

* gain 1, shifter
* input nfets: at VGS = VDDD (1.62 V) 0.33 to 0.38 mA each against the latch pfet's 57 to 67 uA at
* VSG = VDD (1.98 V), five times over, so the stage flips at either split and every corner
XMS1A A1B S1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMS1B A1 S1B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
* latch pfets: L = 0.5 keeps them weak against the input nfets; W = 1 raises A1 into the first
* stage's and the gain-4 detector's gates (16 um of gate): a pin's edge reaches a path's gates
* (0.6 pF) in 0.7 to 1.1 ns, either way, at both splits and at ss, -40 C and ff, 85 C
XMS1C A1 A1B VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMS1D A1B A1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
* latch nfets: with both pins low each node stays driven, so that no gate below floats
XMS1E A1 A1B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMS1F A1B A1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1

* gain 2, shifter, as gain 1's
XMS2A A2B S2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMS2B A2 S2B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMS2C A2 A2B VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMS2D A2B A2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMS2E A2 A2B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMS2F A2B A2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1

* gain 4, shifter, as gain 1's
XMS4A A4B S4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMS4B A4 S4B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMS4C A4 A4B VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMS4D A4B A4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMS4E A4 A4B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMS4F A4B A4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1

* gain 8, shifter, as gain 1's
XMS8A A8B S8 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMS8B A8 S8B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMS8C A8 A8B VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMS8D A8B A8 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMS8E A8 A8B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMS8F A8B A8 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1

* gain 1
* first stage drives the pfet gates of a path (up to 0.6 pF) and the boost legs' switches: ~2 ns edges at
* ss_cold; its two nfets in series at twice the width pull down as one of 3 um did
XMI1P S1P A1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2
XMI1Q S1P PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMI1N S1P A1 y1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
XMI1M y1 PDN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
* second inverter drives the nfet gates, ~0.1 pF
XMO1P S1N S1P VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMO1N S1N S1P VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1

* gain 2
XMI2P S2P A2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2
XMI2Q S2P PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMI2N S2P A2 y2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
XMI2M y2 PDN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
XMO2P S2N S2P VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMO2N S2N S2P VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1

* gain 4, also with no pin high
* A4 or none of A1, A2, A8 closes the gain-4 path, so that the loop never opens while the pins are
* all low (the control block in reset) and the part is not powered down
XMZ1P z1 A1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
XMZ2P z2 A2 z1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
XMZ8P NONE A8 z2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
XMZ1N NONE A1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMZ2N NONE A2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMZ8N NONE A8 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
* not ((A4 or NONE) and PDN): two pfets in series at twice the width drive the gain-4 gates as the
* other first stages do, and the nfets pull down through PDN's at twice their width
XMI4P y4 A4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4
XMI4Q S4P NONE y4 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4
XMI4R S4P PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMI4N S4P A4 y4n VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
XMI4M S4P NONE y4n VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
XMI4L y4n PDN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
XMO4P S4N S4P VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMO4N S4N S4P VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1

* gain 8
XMI8P S8P A8 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2
XMI8Q S8P PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMI8N S8P A8 y8 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
XMI8M y8 PDN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
XMO8P S8N S8P VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMO8N S8N S8P VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends

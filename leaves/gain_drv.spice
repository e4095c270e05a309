.subckt gain_drv VDD VSS S1 S2 S4 S8 PDN S1N S1P S2N S2P S4N S4P S8N S8P

* each gain's first stage is a NAND of its pin with PDN: in power-down (PDN low) every path opens,
* so that the outputs, held at VSS, draw nothing from the inputs' sources through the network

* gain 1
* first stage drives the pfet gates of a path (up to 0.6 pF) and the boost legs' switches: ~2 ns edges at
* ss_cold; its two nfets in series at twice the width pull down as one of 3 um did
XMI1P S1P S1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2
XMI1Q S1P PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMI1N S1P S1 y1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
XMI1M y1 PDN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
* second inverter drives the nfet gates, ~0.1 pF
XMO1P S1N S1P VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMO1N S1N S1P VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1

* gain 2
XMI2P S2P S2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2
XMI2Q S2P PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMI2N S2P S2 y2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
XMI2M y2 PDN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
XMO2P S2N S2P VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMO2N S2N S2P VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1

* gain 4, also with no pin high
* S4 or none of S1, S2, S8 closes the gain-4 path, so that the loop never opens while the pins are
* all low (the control block in reset, or its supply down) and the part is not powered down
XMZ1P z1 S1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
XMZ2P z2 S2 z1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
XMZ8P NONE S8 z2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
XMZ1N NONE S1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMZ2N NONE S2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMZ8N NONE S8 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
* not ((S4 or NONE) and PDN): two pfets in series at twice the width drive the gain-4 gates as the
* other first stages do, and the nfets pull down through PDN's at twice their width
XMI4P y4 S4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4
XMI4Q S4P NONE y4 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4
XMI4R S4P PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMI4N S4P S4 y4n VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
XMI4M S4P NONE y4n VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
XMI4L y4n PDN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
XMO4P S4N S4P VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMO4N S4N S4P VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1

* gain 8
XMI8P S8P S8 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2
XMI8Q S8P PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMI8N S8P S8 y8 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
XMI8M y8 PDN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
XMO8P S8N S8P VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMO8N S8N S8P VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends

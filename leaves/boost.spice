.subckt boost VDD VOP VON IBN S1P S2P

* leg a, gains 1 and 2
* ~40 uA a side from the ota's pfet reference (IBN, 10 uA in W 16 L 2); L = 0.5 keeps the gate load on IBN to 0.1 pF
XMAPS1 sap S1P VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2
XMAPS2 sap S2P VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2
XMAP VOP IBN sap VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=2
XMANS1 san S1P VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2
XMANS2 san S2P VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2
XMAN VON IBN san VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=2

* leg b, gain 1
XMBPS sbp S1P VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2
XMBP VOP IBN sbp VDD sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=3
XMBNS sbn S1P VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2
XMBN VON IBN sbn VDD sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=3
.ends

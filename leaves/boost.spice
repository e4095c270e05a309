.subckt boost VDD VOP VON IBN S1P S2P

* reference hold
* 2 pF on IBN: the legs' gate charge, switched in 2 ns, would kick the ota's pfet sources by ~0.1 V
XCIB1 IBN VDD sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCIB2 IBN VDD sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* leg a, gains 1 and 2
* from the ota's pfet reference (IBN, 10 uA in W 16 L 2): at L = 0.5 the lower threshold makes it ~5x, not 4x;
* 33, 48 and 69 uA a side at ss_cold, tt and ff_hot (supply bench at gain 2 against gain 4); L = 0.5 keeps the gate load on IBN small
XMAPS1 sap S1P VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2
XMAPS2 sap S2P VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2
XMAP VOP IBN sap VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=2
XMANS1 san S1P VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2
XMANS2 san S2P VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2
XMAN VON IBN san VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=2

* leg b, gain 1
* with leg a, 82, 121 and 172 uA a side at ss_cold, tt and ff_hot: at ss_cold with the pins at VCM - 0.2 V the positive
* peak at gain 1 asks ~123 uA, of which the ota's load gives 60 to 70
XMBPS sbp S1P VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2
XMBP VOP IBN sbp VDD sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=3
XMBNS sbn S1P VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2
XMBN VON IBN sbn VDD sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=3
.ends

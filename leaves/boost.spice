.subckt boost VDD VSS VOP VON IBN S1N S2N

* reference hold
* 2 pF on IBN: the legs' gates, switched in 2 ns, would kick the ota's pfet sources by ~0.1 V
XCIB1 IBN VDD sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCIB2 IBN VDD sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* leg a gate, gains 1 and 2
* passed from IBN by either nfet, else held at VDD; its source at VDD leaves no node floating while the leg is off
XMAG1 IBN S1N ga VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMAG2 IBN S2N ga VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMAH1 gah S1N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMAH2 ga S2N gah VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1

* leg a
* from the ota's pfet reference (IBN, 10 uA in W 16 L 2): at L = 0.5 the lower threshold gives ~4 uA/um;
* 33, 48 and 67 uA a side at ss_cold, tt and ff_hot (supply bench, gain 2 against gain 4); L = 0.5 keeps the gate load on IBN small
XMAP VOP ga VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=2
XMAN VON ga VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=2

* leg b gate, gain 1
XMBG IBN S1N gb VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMBH gb S1N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1

* leg b
* with leg a 83, 119 and 168 uA a side at ss_cold, tt and ff_hot: at ss_cold with the pins at VCM - 0.2 V
* the positive peak at gain 1 asks ~123 uA, of which the ota's load gives 60 to 70
XMBP VOP gb VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=18 nf=3
XMBN VON gb VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=18 nf=3
.ends

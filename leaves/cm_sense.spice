.subckt cm_sense VOP VON VCMS VSS

* averaging resistors
* 100 kohm each: 0.4 V peak costs 4 uA of output current, pole with the cmfb_amp gate far above the loop
XRA VOP VCMS VSS sky130_fd_pr__res_high_po W=0.35 L=108
XRB VON VCMS VSS sky130_fd_pr__res_high_po W=0.35 L=108
.ends

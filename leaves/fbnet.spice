.subckt fbnet INP INN VIP VIN VOP VON VSS

* input resistors
* one unit of ~4.0 kohm (12.3 sq at 325 ohm/sq): 2.5 x 4kT Rin at the pins is 12.9 nV/rtHz at 27 C; 2.85 um wide for matching
XRINP INP VIN VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRINN INN VIP VSS sky130_fd_pr__res_high_po W=2.85 L=35.1

* feedback resistors
* four units in series, Rf = 4 Rin by construction
XRFP1 VIN fp1 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRFP2 fp1 fp2 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRFP3 fp2 fp3 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRFP4 fp3 VOP VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRFN1 VIP fn1 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRFN2 fn1 fn2 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRFN3 fn2 fn3 VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
XRFN4 fn3 VON VSS sky130_fd_pr__res_high_po W=2.85 L=35.1
.ends

.subckt gain2 SRCP SRCN JP JN OUTP OUTN VSS

* 20 kOhm input, 40 kOhm feedback as two matched units
XRINP SRCP JP VSS sky130_fd_pr__res_high_po W=1 L=60.4
XRINN SRCN JN VSS sky130_fd_pr__res_high_po W=1 L=60.4
XRF1P OUTN FBP VSS sky130_fd_pr__res_high_po W=1 L=60.4
XRF2P FBP JP VSS sky130_fd_pr__res_high_po W=1 L=60.4
XRF1N OUTP FBN VSS sky130_fd_pr__res_high_po W=1 L=60.4
XRF2N FBN JN VSS sky130_fd_pr__res_high_po W=1 L=60.4

* 1 pF load on each output
XCLP OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCLN OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
.ends

.subckt ota VDD VSS INP INN OUTP OUTN IBIAS VO1P VO1N PGATE NGATE

* bias diode
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=1 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
* 0.31 uA/um keeps every NMOS source in weak inversion, VDSsat near 50 mV at ss_cold

* stage one
XMT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=192 L=1 nf=24 ad=55.68 as=55.68 pd=397.92 ps=397.92
* 60 uA tail, saturated at ss_cold with the input common mode 100 mV low
XM1 VO1P INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XM2 VO1N INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* 20 um2 a device for 1.7 mV pair sigma, L = 1 for stage-one gain
XM3 VO1P PGATE VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XM4 VO1N PGATE VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* long loads for gain and small gm3/gm1

* common-mode load
XMDP VO1P VO1P SDP VDD sky130_fd_pr__pfet_01v8 W=8 L=0.25 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMDN VO1N VO1N SDN VDD sky130_fd_pr__pfet_01v8 W=8 L=0.25 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* diodes at the replica's length, so their current follows REF1 (1.3 uA at tt)
XMXP VO1P VO1N SXP VDD sky130_fd_pr__pfet_01v8 W=12 L=0.25 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMXN VO1N VO1P SXN VDD sky130_fd_pr__pfet_01v8 W=12 L=0.25 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
* cross-coupled at 1.5 times the diodes: about 28 uS a side for the common mode and -1 uS
* for the difference, well inside the 5 uS or more that the pair and loads leave
XRSDP VDD SDP VSS sky130_fd_pr__res_high_po W=0.35 L=26
XRSDN VDD SDN VSS sky130_fd_pr__res_high_po W=0.35 L=26
XRSXP VDD SXP VSS sky130_fd_pr__res_high_po W=0.35 L=26
XRSXN VDD SXN VSS sky130_fd_pr__res_high_po W=0.35 L=26
* 27 kOhm degeneration holds each gm near 1/(27k + 1/gm) over corners and mismatch

* stage two
XM5 OUTP VO1P VDD VDD sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=232.0 as=232.0 pd=1646.4 ps=1646.4
XM6 OUTN VO1N VDD VDD sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=232.0 as=232.0 pd=1646.4 ps=1646.4
* 0.28 uA/um at 220 uA keeps VSG low at ss_cold, L = 0.25 for ro
XM9 OUTP NGATE VSS VSS sky130_fd_pr__nfet_01v8 W=44 L=1 nf=4 ad=12.76 as=12.76 pd=90.32 ps=90.32
XM10 OUTN NGATE VSS VSS sky130_fd_pr__nfet_01v8 W=44 L=1 nf=4 ad=12.76 as=12.76 pd=90.32 ps=90.32
* whole sink on loop two, a fixed part from IBIAS would hold a latched state with the outputs at VSS

* miller compensation
XCC1 ZP OUTP sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCC2 ZN OUTN sky130_fd_pr__cap_mim_m3_1 W=20 L=20
* 0.82 pF, so that the extracted core keeps 40 MHz at ss_hot under mismatch
XRZ1 VO1P ZP VSS sky130_fd_pr__res_high_po W=1.41 L=2.5
XRZ2 VO1N ZN VSS sky130_fd_pr__res_high_po W=1.41 L=2.5
* 850 Ohm, zero above p2
.ends

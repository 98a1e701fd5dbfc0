.subckt cmfb_second VDD VSS IBIAS OUTP OUTN CTL2

* vdd/2 reference
XRD1 VDD REF2 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRD2 REF2 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=80
* about 80 kOhm each, 11 uA at 1.8 V

* output taps
XRTP OUTP TAPP VSS sky130_fd_pr__res_high_po W=0.35 L=270
XRTM TAPP TAPN VSS sky130_fd_pr__res_high_po W=0.35 L=108
XRTN TAPN OUTN VSS sky130_fd_pr__res_high_po W=0.35 L=270
* 270k, 108k, 270k pass the full common mode and a sixth of the signal, so the pairs stay linear at 1.2 Vpp
XCTP OUTP TAPP sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XCTM TAPP TAPN sky130_fd_pr__cap_mim_m3_1 W=24.9 L=24.9
XCTN OUTN TAPN sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
* 0.5, 1.25, 0.5 pF compensate the divider, so the pair gates add no pole inside loop two

* split pair
XMTA TAILA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTB TAILB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 10 uA tails
XMA1 SENSE TAPP TAILA VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMA2 REFSIDE REF2 TAILA VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMB1 SENSE TAPN TAILB VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMB2 REFSIDE REF2 TAILB VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* mirror load
XMDS SENSE SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=0.25 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
XMDR REFSIDE REFSIDE VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=0.25 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
XMOS CTL2 SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMOR NMIR REFSIDE VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1:12 outputs, loop two crossover near 10 MHz with the Miller capacitors below
XMND NMIR NMIR VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMNO CTL2 NMIR VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* a rise of the output common mode raises CTL2 and the sink current

* loop compensation
XCMP CTL2 OUTP sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCMN CTL2 OUTN sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* 1 pF from CTL2 to each output, differential signal cancels at CTL2
XCD CTL2 VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
* 0.2 pF holds CTL2 against coupling from the sinks
.ends

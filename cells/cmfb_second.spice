.subckt cmfb_second VDD VSS IBIAS OUTP OUTN CTL2

* vdd/2 reference
XRD1 VDD REF2 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRD2 REF2 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=80
* about 80 kOhm each, 11 uA at 1.8 V

* degenerated split pair
XMTA1 SRCA1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTA2 SRCA2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTB1 SRCB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTB2 SRCB2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA under each device
XRSA SRCA1 SRCA2 VSS sky130_fd_pr__res_high_po W=0.35 L=108
XRSB SRCB1 SRCB2 VSS sky130_fd_pr__res_high_po W=0.35 L=108
* 100 kOhm keeps each pair linear for an output 0.3 V from REF2, the peak of 1.2 Vpp
XMA1 SENSE OUTP SRCA1 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMA2 REFSIDE REF2 SRCA2 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMB1 SENSE OUTN SRCB1 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMB2 REFSIDE REF2 SRCB2 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* mirror load
XMDS SENSE SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=0.25 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
XMDR REFSIDE REFSIDE VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=0.25 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
XMOS CTL2 SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=0.25 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
XMOR NMIR REFSIDE VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=0.25 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
* 1:12 outputs, loop two crossover near 10 MHz with the Miller capacitors below
XMND NMIR NMIR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO CTL2 NMIR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a rise of the output common mode raises CTL2 and the sink current

* loop compensation
XCMP CTL2 OUTP sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCMN CTL2 OUTN sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* 1 pF from CTL2 to each output, differential signal cancels at CTL2
XCD CTL2 VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
* 0.2 pF holds CTL2 against coupling from the sinks
.ends

.subckt cmfb_first VDD VSS IBIAS VO1P VO1N REF1 CTL1

* replica of stage two
XMRS REF1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=48 L=1 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48
* 60 uA, so a test bus load of 12 uA moves REF1 by only a few mV
XMR REF1 REF1 VDD VDD sky130_fd_pr__pfet_01v8 W=220 L=0.25 nf=22 ad=63.8 as=63.8 pd=452.76 ps=452.76
* stage-two length and current density

* split pair
XMTA TAILA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTB TAILB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 10 uA tails
XMA1 SENSE VO1P TAILA VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMA2 REFSIDE REF1 TAILA VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMB1 SENSE VO1N TAILB VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMB2 REFSIDE REF1 TAILB VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
* 32 um2 each, low density keeps VGS small for headroom at ss_cold

* mirror load
XMDS SENSE SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=0.25 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
XMDR REFSIDE REFSIDE VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=0.25 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
* stage-two length and density, so the pair drains sit near vo1 at every corner
XMOS CTL1 SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=9 L=0.25 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMOR NMIR REFSIDE VDD VDD sky130_fd_pr__pfet_01v8 W=9 L=0.25 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* 1:4 outputs set the loop gain to the series RC below
XMND NMIR NMIR VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMNO CTL1 NMIR VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* a rise of vo1 raises CTL1 and cuts the load current

* common-mode load
XRLP VO1P REF1 VSS sky130_fd_pr__res_high_po W=0.35 L=646
XRLN VO1N REF1 VSS sky130_fd_pr__res_high_po W=0.35 L=646
* 600 kOhm to REF1 carries no current once loop one settles, and it halves the
* first-stage common-mode gain that closes a positive loop through the gain-2 network

* loop compensation
XRC CTL1 COMP VSS sky130_fd_pr__res_high_po W=0.69 L=57
XCC COMP VDD sky130_fd_pr__cap_mim_m3_1 W=70.5 L=70.5
* 27 kOhm and 10 pF to VDD, CTL1 is resistive at the 5 to 13 MHz crossover
XCMP VO1P CTL1 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
XCMN VO1N CTL1 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
* 0.1 pF across each load, needed for margin at ss_hot and ff_cold
.ends

.subckt cmfb_first VDD VSS IBIAS VO1P VO1N REF1 CTL1 WON WOFF

* replica of stage two
XMRS REF1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=192 L=1 nf=24 ad=55.68 as=55.68 pd=397.92 ps=397.92
* 60 uA at the bias density of 0.31 uA/um, so a test bus load of 12 uA moves REF1 by only a few mV
XMR REF1 REF1 VDD VDD sky130_fd_pr__pfet_01v8 W=220 L=0.25 nf=22 ad=63.8 as=63.8 pd=452.76 ps=452.76
* stage-two length and current density
XMRSW REF1 GRS VSS VSS sky130_fd_pr__nfet_01v8 W=192 L=1 nf=24 ad=55.68 as=55.68 pd=397.92 ps=397.92
XMRW REF1 GRP VDD VDD sky130_fd_pr__pfet_01v8 W=220 L=0.25 nf=22 ad=63.8 as=63.8 pd=452.76 ps=452.76
* both halves doubled in the wide setting, so REF1 holds its level as stage two doubles

* replica gate switches
XMSRN IBIAS WON GRS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSRP IBIAS WOFF GRS VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDRS GRS WOFF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSPN REF1 WON GRP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPP REF1 WOFF GRP VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMURP GRP WON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* split pair
XMTA TAILA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=1 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
XMTB TAILB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=1 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
* 20 uA tails, so CTL1 can source or sink up to 40 uA against the test bus
XMA1 SENSE VO1P TAILA VSS sky130_fd_pr__nfet_01v8_lvt W=64 L=1 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
XMA2 REFSIDE REF1 TAILA VSS sky130_fd_pr__nfet_01v8_lvt W=64 L=1 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
XMB1 SENSE VO1N TAILB VSS sky130_fd_pr__nfet_01v8_lvt W=64 L=1 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
XMB2 REFSIDE REF1 TAILB VSS sky130_fd_pr__nfet_01v8_lvt W=64 L=1 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
* 64 um2 each, low density keeps VGS small so the tails stay saturated at ss_cold

* mirror load
XMDS SENSE SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=0.25 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
XMDR REFSIDE REFSIDE VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=0.25 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
* stage-two length and density, so the pair drains sit near vo1 at every corner
XMOS CTL1 SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=0.25 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
XMOR NMIR REFSIDE VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=0.25 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
* 1:1 outputs, the bus draws up to 14 uA from CTL1 while it settles
XMND NMIR NMIR VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMNO CTL1 NMIR VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* a rise of vo1 raises CTL1 and cuts the load current

* loop compensation
XRC CTL1 COMP VSS sky130_fd_pr__res_high_po W=0.69 L=8
XCC1 COMP VDD sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7
XCC2 COMP VDD sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7
XCC3 COMP VDD sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7
XCC4 COMP VDD sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7
XCC5 COMP VDD sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7
XCC6 COMP VDD sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7
XCC7 COMP VDD sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7
XCC8 COMP VDD sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7
XCC9 COMP VDD sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7
XCC10 COMP VDD sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7
XCC11 COMP VDD sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7
XCC12 COMP VDD sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7
* 4.2 kOhm and twelve 1.67 pF units (20 pF) to VDD, CTL1 is resistive at the 13 to 21 MHz crossover
* units stay under the 30 um side that the MIM generator draws
XCMP VO1P CTL1 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
XCMN VO1N CTL1 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
* 0.1 pF across each load, needed for margin at ss_hot and ff_cold
.ends

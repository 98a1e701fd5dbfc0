.subckt cmfb_second VDD VSS IBIAS OUTP OUTN CTL2

* vdd/2 reference
XRD1 VDD REF2 VSS sky130_fd_pr__res_high_po W=1.41 L=172
XRD2 REF2 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=172
* 39 kOhm each, 1.41 um wide for matching, 23 uA at 1.8 V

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
XMTA TAILA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMTB TAILB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
* 10 uA tails
XMA1 SENSE TAPP SA1 VSS sky130_fd_pr__nfet_01v8_lvt W=64 L=1 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
XMA2 REFSIDE REF2 SA2 VSS sky130_fd_pr__nfet_01v8_lvt W=64 L=1 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
XMB1 SENSE TAPN SB1 VSS sky130_fd_pr__nfet_01v8_lvt W=64 L=1 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
XMB2 REFSIDE REF2 SB2 VSS sky130_fd_pr__nfet_01v8_lvt W=64 L=1 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
* 64 um2 each for matching
XRA1 SA1 TAILA VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRA2 SA2 TAILA VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRB1 SB1 TAILB VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRB2 SB2 TAILB VSS sky130_fd_pr__res_high_po W=0.35 L=20
* 21 kOhm in each source. Through the Miller capacitors the pairs' gm shows at the outputs as a
* negative conductance inside loop two. Undegenerated it outweighed the output's own and
* put a resonance near 1 MHz in the loop, so gm is held near 35 uS a device

* mirror load
XMDS SENSE SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=144 L=1 nf=16 ad=41.76 as=41.76 pd=297.28 ps=297.28
XMDR REFSIDE REFSIDE VDD VDD sky130_fd_pr__pfet_01v8 W=144 L=1 nf=16 ad=41.76 as=41.76 pd=297.28 ps=297.28
XMOS CTL2 SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=144 L=1 nf=16 ad=41.76 as=41.76 pd=297.28 ps=297.28
XMOR NMIR REFSIDE VDD VDD sky130_fd_pr__pfet_01v8 W=144 L=1 nf=16 ad=41.76 as=41.76 pd=297.28 ps=297.28
* 1:1 outputs give CTL2 up to 20 uA, more than the 13 uA a bus parked at a rail draws at ff
* long outputs keep loop two's dc gain near 60 dB with the degenerated pairs, so the
* output common mode holds against the stage-two current errors under mismatch
XMND NMIR NMIR VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=4 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
XMNO CTL2 NMIR VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=4 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
* a rise of the output common mode raises CTL2 and the sink current

* loop compensation
XRMP CTL2 MILP VSS sky130_fd_pr__res_high_po W=0.35 L=5
XRMN CTL2 MILN VSS sky130_fd_pr__res_high_po W=0.35 L=5
XCMP MILP OUTP sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCMN MILN OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* 1.82 pF from CTL2 to each output, differential signal cancels at CTL2
* 5 kOhm in series rolls the loop off above its crossover
XCD CTL2 VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
* 0.2 pF holds CTL2 against coupling from the sinks
.ends

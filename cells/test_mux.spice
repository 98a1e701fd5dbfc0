.subckt test_mux VDD VSS TEST1 TEST0 CTL1 REF1 CTL2 ATB

* code inverters
* minimum size, the code changes at tester speed
XMp1 test1_b TEST1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1 test1_b TEST1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2 test0_b TEST0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn2 test0_b TEST0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ctl1 enable for 01
XMp3 on_ctl1_b test1_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp4 on_ctl1_b TEST0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn3 on_ctl1_b test1_b nand_ctl1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn4 nand_ctl1 TEST0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp5 on_ctl1 on_ctl1_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn5 on_ctl1 on_ctl1_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ref1 enable for 10
XMp6 on_ref1_b TEST1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp7 on_ref1_b test0_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn6 on_ref1_b TEST1 nand_ref1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn7 nand_ref1 test0_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp8 on_ref1 on_ref1_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn8 on_ref1 on_ref1_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ctl2 enable for 11
XMp9 on_ctl2_b TEST1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp10 on_ctl2_b TEST0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn9 on_ctl2_b TEST1 nand_ctl2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn10 nand_ctl2 TEST0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp11 on_ctl2 on_ctl2_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn11 on_ctl2 on_ctl2_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* do not shrink the switches. at ss, 1.62 v, -40 c the nfet alone carries ctl2 (0.82 v), because
* the long pfet is off at that level.

* ctl1 switch
* 95 kohm, bus tau near 2 us into 20 pf, and it caps the current drawn from the node
XR1 CTL1 iso_ctl1 VSS sky130_fd_pr__res_high_po W=0.35 L=95
* 10 um fingers, a narrow nfet has a higher threshold
XMn12 iso_ctl1 on_ctl1 ATB VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* l=0.5 because at 0.18 each pfet leaked 28 na from a bus parked at vdd (ff, 125 c), 70 mv in 20 us
XMp12 iso_ctl1 on_ctl1_b ATB VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28

* ref1 switch
XR2 REF1 iso_ref1 VSS sky130_fd_pr__res_high_po W=0.35 L=95
XMn13 iso_ref1 on_ref1 ATB VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMp13 iso_ref1 on_ref1_b ATB VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28

* ctl2 switch
XR3 CTL2 iso_ctl2 VSS sky130_fd_pr__res_high_po W=0.35 L=95
XMn14 iso_ctl2 on_ctl2 ATB VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMp14 iso_ctl2 on_ctl2_b ATB VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28

.ends test_mux

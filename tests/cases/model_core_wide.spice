* synthetic herdcm_core with the wide setting, as a schematic with the ota as its own subcircuit
.subckt ota VDD VSS INP INN OUTP OUTN IBIAS VO1P VO1N PGATE NGATE WIDE WON WOFF
X1 vo1p INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1
X2 tail INN vo1n VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1
X3 vo1p PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
X4 vo1n PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
X5 OUTP vo1p VDD VDD sky130_fd_pr__pfet_01v8 w=800 l=0.25
X6 VDD vo1n OUTN VDD sky130_fd_pr__pfet_01v8 w=800 l=0.25
X7 OUTP NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=44 l=1
X8 OUTN NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=44 l=1
X9 tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=192 l=1
X21 vo1p vo1p sdp VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25
X22 sdn vo1n vo1n VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25
X23 vo1p vo1n sxp VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25
X24 vo1n vo1p sxn VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25
X36 sdp VDD VSS sky130_fd_pr__res_high_po_0p35 l=4.9
X38 VDD sdn VSS sky130_fd_pr__res_high_po_0p35 l=4.9
X39 sxp VDD VSS sky130_fd_pr__res_high_po_0p35 l=4.9
X40 VDD sxn VSS sky130_fd_pr__res_high_po_0p35 l=4.9
X17 zp OUTP sky130_fd_pr__cap_mim_m3_1 w=18 l=18
X18 zn OUTN sky130_fd_pr__cap_mim_m3_1 w=18 l=18
X171 csp OUTP sky130_fd_pr__cap_mim_m3_1 w=9 l=9
X181 OUTN csn sky130_fd_pr__cap_mim_m3_1 w=9 l=9
X19 vo1p zmp VSS sky130_fd_pr__res_high_po_1p41 l=2.5
X191 zmp zp VSS sky130_fd_pr__res_high_po_1p41 l=6
X20 zmn vo1n VSS sky130_fd_pr__res_high_po_1p41 l=2.5
X201 zn zmn VSS sky130_fd_pr__res_high_po_1p41 l=6
X51 OUTP g5p VDD VDD sky130_fd_pr__pfet_01v8 w=800 l=0.25
X61 OUTN g5n VDD VDD sky130_fd_pr__pfet_01v8 w=800 l=0.25
X71 OUTP g9 VSS VSS sky130_fd_pr__nfet_01v8 w=44 l=1
X81 OUTN g9 VSS VSS sky130_fd_pr__nfet_01v8 w=44 l=1
X91 tail gtw VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=1
X95 WOFF WIDE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X96 WOFF WIDE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X97 WON WOFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X98 WON WOFF VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X52 vo1p WON g5p VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15
X53 vo1p WOFF g5p VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15
X54 g5p WON VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X62 g5n WON vo1n VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15
X63 g5n WOFF vo1n VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15
X64 g5n WON VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X72 NGATE WON g9 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X73 NGATE WOFF g9 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
X74 g9 WOFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X92 IBIAS WON gtw VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X93 IBIAS WOFF gtw VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X94 gtw WOFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X192 zmp WOFF zp VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
X193 zmp WON zp VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15
X202 zmn WOFF zn VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
X203 zmn WON zn VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15
X172 zp WOFF csp VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
X173 zp WON csp VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15
X182 csn WOFF zn VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
X183 csn WON zn VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15
.ends
.subckt herdcm_core VDD VSS INP INN OUTP OUTN IBIAS CTL1 REF1 CTL2 PGATE NGATE WIDE
XOTA VDD VSS INP INN OUTP OUTN IBIAS vo1p vo1n PGATE NGATE WIDE won woff ota
X10 xloop1_sense vo1p xloop1_taila VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1
X11 xloop1_sense vo1n xloop1_tailb VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1
X12 xloop2_sense xloop2_tapp xloop2_sa1 VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1
X13 xloop2_sb1 xloop2_tapn xloop2_sense VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1
X14 CTL2 xloop2_sense VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=0.5
X15 CTL2 xloop2_nmir VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2
X16 xloop2_taila xloop2_taila xloop2_taila VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1
X25 OUTP xloop2_tapp VSS sky130_fd_pr__res_high_po_0p35 l=270
X26 xloop2_tapn OUTN VSS sky130_fd_pr__res_high_po_0p35 l=270
X27 xloop2_tapp xloop2_tapn VSS sky130_fd_pr__res_high_po_0p35 l=108
X28 OUTP xloop2_tapp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
X29 OUTN xloop2_tapn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
X30 xloop2_tapp xloop2_tapn sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9
X31 vo1p CTL1 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
X32 vo1n CTL1 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
X33 xloop2_milp OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X34 OUTN xloop2_miln sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X41 CTL2 xloop2_milp VSS sky130_fd_pr__res_high_po_0p35 l=0.875
X42 xloop2_miln CTL2 VSS sky130_fd_pr__res_high_po_0p35 l=0.875
X43 xloop2_sa1 xloop2_taila VSS sky130_fd_pr__res_high_po_0p35 l=3.675
X44 xloop2_tailb xloop2_sb1 VSS sky130_fd_pr__res_high_po_0p35 l=3.675
X45 xloop2_taila IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1
X46 xloop2_tailb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1
.ends
.subckt test_mux VDD VSS TEST1 TEST0 CTL1 REF1 CTL2 ATB
.ends

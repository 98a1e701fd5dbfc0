* synthetic herdcm_core for the model bench tests, one device a role
.subckt herdcm_core VDD VSS INP INN OUTP OUTN IBIAS CTL1 REF1 CTL2 PGATE NGATE
X1 vo1p INP xota_tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1
X2 xota_tail INN vo1n VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1
X3 vo1p PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
X4 vo1n PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
X5 OUTP vo1p VDD VDD sky130_fd_pr__pfet_01v8 w=800 l=0.25
X6 VDD vo1n OUTN VDD sky130_fd_pr__pfet_01v8 w=800 l=0.25
X7 OUTP NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=44 l=1
X8 OUTN NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=44 l=1
X9 xota_tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=192 l=1
X10 xloop1_sense vo1p xloop1_taila VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1
X11 xloop1_sense vo1n xloop1_tailb VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1
X12 xloop2_sense xloop2_tapp xloop2_sa1 VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1
X13 xloop2_sb1 xloop2_tapn xloop2_sense VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1
X14 CTL2 xloop2_sense VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=0.5
X15 CTL2 xloop2_nmir VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2
X16 xloop2_taila xloop2_taila xloop2_taila VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1
X17 xota_zp OUTP sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X18 xota_zn OUTN sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X19 vo1p xota_zp VSS sky130_fd_pr__res_high_po_1p41 l=2.5
X20 xota_zn vo1n VSS sky130_fd_pr__res_high_po_1p41 l=2.5
X21 vo1p vo1p xota_sdp VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25
X22 xota_sdn vo1n vo1n VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25
X23 vo1p vo1n xota_sxp VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25
X24 vo1n vo1p xota_sxn VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25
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
X35 xota_sdp net_3 VSS sky130_fd_pr__res_high_po_0p35 l=2.45
X36 net_3 VDD VSS sky130_fd_pr__res_high_po_0p35 l=2.45
X37 VDD net_4 VSS sky130_fd_pr__res_high_po_0p35 l=2.45
X38 net_4 xota_sdn VSS sky130_fd_pr__res_high_po_0p35 l=2.45
X39 xota_sxp VDD VSS sky130_fd_pr__res_high_po_0p35 l=4.9
X40 VDD xota_sxn VSS sky130_fd_pr__res_high_po_0p35 l=4.9
X41 CTL2 xloop2_milp VSS sky130_fd_pr__res_high_po_0p35 l=0.875
X42 xloop2_miln CTL2 VSS sky130_fd_pr__res_high_po_0p35 l=0.875
X43 xloop2_sa1 xloop2_taila VSS sky130_fd_pr__res_high_po_0p35 l=3.675
X44 xloop2_tailb xloop2_sb1 VSS sky130_fd_pr__res_high_po_0p35 l=3.675
X45 xloop2_taila IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1
X46 xloop2_tailb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1
Cw0 OUTP VSS 2e-13
Cw1 OUTN VDD 2e-13
Cw2 vo1p vo1n 5e-14
Cw3 vo1p OUTP 1e-14
Cw4 vo1n OUTN 1e-14
Cw5 OUTP xloop2_milp 1e-14
.ends
.subckt test_mux VDD VSS TEST1 TEST0 CTL1 REF1 CTL2 ATB
.ends

.include herdcm_core.spice
.include ota.spice
.include cmfb_first.spice
.include cmfb_second.spice
.include test_mux.spice

.subckt herdcm VDD VSS INP INN OUTP OUTN IBIAS WIDE TEST1 TEST0 ATB
XCORE VDD VSS INP INN OUTP OUTN IBIAS CTL1 REF1 CTL2 CTL1 CTL2 WIDE herdcm_core
XMUX VDD VSS TEST1 TEST0 CTL1 REF1 CTL2 ATB test_mux
.ends

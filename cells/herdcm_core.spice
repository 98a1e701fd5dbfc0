.subckt herdcm_core VDD VSS INP INN OUTP OUTN IBIAS CTL1 REF1 CTL2 PGATE NGATE
XOTA VDD VSS INP INN OUTP OUTN IBIAS VO1P VO1N PGATE NGATE ota
XLOOP1 VDD VSS IBIAS VO1P VO1N REF1 CTL1 cmfb_first
XLOOP2 VDD VSS IBIAS OUTP OUTN CTL2 cmfb_second
.ends

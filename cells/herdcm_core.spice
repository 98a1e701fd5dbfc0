.subckt herdcm_core VDD VSS INP INN OUTP OUTN IBIAS CTL1 REF1 CTL2 PGATE NGATE WIDE
XOTA VDD VSS INP INN OUTP OUTN IBIAS VO1P VO1N PGATE NGATE WIDE WON WOFF ota
XLOOP1 VDD VSS IBIAS VO1P VO1N REF1 CTL1 WON WOFF cmfb_first
XLOOP2 VDD VSS IBIAS OUTP OUTN CTL2 cmfb_second
.ends

* herdcm_core, extracted by Magic
.subckt herdcm_core VDD VSS INP INN OUTP OUTN IBIAS CTL1 REF1 CTL2 PGATE NGATE
.ends

.subckt herdcm_core VDD VSS INP INN OUTP OUTN IBIAS CTL1 REF1 CTL2 PGATE NGATE

XOTA VDD VSS INP INN OUTP OUTN IBIAS VO1P VO1N PGATE NGATE ota
XLOOP1 VDD VSS IBIAS VO1P VO1N REF1 CTL1 cmfb_first
XLOOP2 VDD VSS IBIAS OUTP OUTN CTL2 cmfb_second

* estimated wire loads
CWINP INP VSS 15f
CWINN INN VSS 15f
CWO1P VO1P VSS 20f
CWO1N VO1N VSS 20f
CWOUTP OUTP VSS 30f
CWOUTN OUTN VSS 30f
CWCTL1 CTL1 VSS 10f
CWCTL2 CTL2 VSS 10f
CWREF1 REF1 VSS 10f
CWPG PGATE VSS 10f
CWNG NGATE VSS 10f
.ends

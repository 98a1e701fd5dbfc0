herdcm model, device noise at 1 MHz

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/gain2.spice

* specified channel unless a row sets the wide one
.param wide=0
VDD vdd 0 {vdd}
IBIAS vdd ibias 20u
VWIDE wset 0 {vdd*wide}
RWIDE wset wide 1k
VCM src 0 {vdd/2}
VT1 t1 0 0
VT0 t0 0 0
RT1 t1 test1 1k
RT0 t0 test0 1k
CBUS atb 0 20p

* loop opened at the gates as in the noise bench
XNET src src jp jn outp outn 0 gain2
LBRKP jp inp 1e6
LBRKN jn inn 1e6
VIN acp 0 dc 0 ac 1
CACP acp inp 1
CACN 0 inn 1

XCORE vdd 0 inp inn outp outn ibias ctl1 ref1 ctl2 ctl1 ctl2 wide herdcm_core
XMUX vdd 0 test1 test0 ctl1 ref1 ctl2 atb test_mux

.control
set num_threads=1
* the summary argument prints each device's share of the output noise
noise v(outp, outn) VIN lin 1 1e6 1e6 1
setplot noise1
print all
.endc
.end

herdcm model, stage operating points and transistor open-loop AC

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

* loop opened at the gates as in the open_loop bench, the network's loads kept
XNET src src jp jn outp outn 0 gain2
LBRKP jp inp 1e6
LBRKN jn inn 1e6
VACP acp 0 dc 0 ac 0.5
VACN acn 0 dc 0 ac 0.5 180
CACP acp inp 1
CACN acn inn 1

XCORE vdd 0 inp inn outp outn ibias ctl1 ref1 ctl2 ctl1 ctl2 wide herdcm_core
XMUX vdd 0 test1 test0 ctl1 ref1 ctl2 atb test_mux

.control
set num_threads=1
op
@PROBES@
ac dec 40 1e3 1e9
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_mag = db(gain)
meas ac gain_low find gain_mag at=1e3
meas ac ugf when gain_mag=0 fall=1
print gain_low ugf
set wr_vecnames
set wr_singlescale
wrdata open_loop.txt gain
.endc
.end

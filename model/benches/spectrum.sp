herdcm model record, output spectrum in the gain-2 loop

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/gain2.spice

* specified channel unless a row sets the wide one
.param wide=0
VDD vdd 0 {vdd}
IBIAS vdd ibias 20u
VWIDE wset 0 {vdd*wide}
RWIDE wset wide 1k
VCM cm 0 {vdd/2}
VSIGP srcp cm sin(0 @AMPLITUDE@ @FREQUENCY@)
VSIGN cm srcn sin(0 @AMPLITUDE@ @FREQUENCY@)
VT1 t1 0 0
VT0 t0 0 0
RT1 t1 test1 1k
RT0 t0 test0 1k
CBUS atb 0 20p

XNET srcp srcn inp inn outp outn 0 gain2
XCORE vdd 0 inp inn outp outn ibias ctl1 ref1 ctl2 ctl1 ctl2 wide herdcm_core
XMUX vdd 0 test1 test0 ctl1 ref1 ctl2 atb test_mux

* tight tolerances, because the third harmonic sits near -90 dBc
.options reltol=1e-5 abstol=1e-13 vntol=1e-8
.control
set num_threads=1
tran @STEP@ @STOP@ @START@ @STEP@
let vout = v(outp) - v(outn)
linearize vout
set wr_vecnames
set wr_singlescale
wrdata spectrum.txt vout
.endc
.end

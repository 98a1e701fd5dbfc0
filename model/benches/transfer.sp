herdcm model, static transfer in the gain-2 loop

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

* half the differential input on each side, a ramp slow against the loop
VDP srcp src pwl(0 -0.2 2u -0.2 42u 0.2)
EDN srcn src srcp src -1
XNET srcp srcn inp inn outp outn 0 gain2

XCORE vdd 0 inp inn outp outn ibias ctl1 ref1 ctl2 ctl1 ctl2 wide herdcm_core
XMUX vdd 0 test1 test0 ctl1 ref1 ctl2 atb test_mux

* a ramp in place of .dc, because under ngbehavior=hsa every .dc point starts again
* from gmin stepping (45 s against 6 s)
.control
set num_threads=1
tran 20n 42u 2u
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let vo1 = v(xcore.vo1p) - v(xcore.vo1n)
set wr_vecnames
set wr_singlescale
wrdata transfer.txt vout vin vo1
.endc
.end

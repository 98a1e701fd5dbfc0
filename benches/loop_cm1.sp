herdcm common-mode loop one, loop gain at CTL1

.include cells/herdcm.spice
.include benches/gain2.spice

* input common-mode offset, set by the rows that sweep the range
.param cm_shift=0
* specified channel unless a row sets the wide one
.param wide=0
* feedback capacitance in pF, set by the integrator rows
.param cfb=0
VDD vdd 0 {vdd}
IBIAS vdd ibias 20u
VWIDE wset 0 {vdd*wide}
RWIDE wset wide 1k
VCM src 0 {vdd/2 + cm_shift}
VT1 t1 0 {vdd*floor(code/2)}
VT0 t0 0 {vdd*(code-2*floor(code/2))}
RT1 t1 test1 1k
RT0 t0 test0 1k
CBUS atb 0 20p

XNET src src inp inn outp outn 0 gain2

* herdcm with its loop joint at CTL1 opened for injection
XCORE vdd 0 inp inn outp outn ibias ctl1 ref1 ctl2 pgate ctl2 wide herdcm_core
XMUX vdd 0 test1 test0 ctl1 ref1 ctl2 atb test_mux
VINJ pgate ctl1 dc 0 ac 1
IINJ 0 ctl1 dc 0 ac 0

* integrator network
* sized from the kit's 2 fF/um2, whose model adds 0.15 um to each side. ngspice's .if fails on
* models that the kit leaves undefined, so m=0 takes the capacitors out at cfb=0, and a 0.01 um2
* floor keeps the model's mismatch term finite there
XCFP outn inp sky130_fd_pr__cap_mim_m3_1 W={sqrt(cfb/0.002 + 0.01) - 0.15} L={sqrt(cfb/0.002 + 0.01) - 0.15} m={cfb > 0 ? 1 : 0}
XCFN outp inn sky130_fd_pr__cap_mim_m3_1 W={sqrt(cfb/0.002 + 0.01) - 0.15} L={sqrt(cfb/0.002 + 0.01) - 0.15} m={cfb > 0 ? 1 : 0}

.control
set num_threads=1
ac dec 20 100 1e9
let vret = v(ctl1)
let vfwd = v(pgate)
alter VINJ acmag=0
alter IINJ acmag=1
ac dec 20 100 1e9
let ifwd = -i(VINJ)
let iret = 1 - ifwd
let vret = ac1.vret
let vfwd = ac1.vfwd
set wr_vecnames
set wr_singlescale
wrdata loop.txt vret vfwd iret ifwd
.endc
.end

herdcm gain-2 loop, differential loop gain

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

* injection between each junction (return) and its gate (forward)
XNET src src jp jn outp outn 0 gain2
VINJP inp jp dc 0 ac 1
VINJN inn jn dc 0 ac 1 180
IINJP 0 jp dc 0 ac 0
IINJN 0 jn dc 0 ac 0

XDUT vdd 0 inp inn outp outn ibias wide test1 test0 atb herdcm

* integrator network
* sized from the kit's 2 fF/um2, whose model adds 0.15 um to each side. ngspice's .if fails on
* models that the kit leaves undefined, so m=0 takes the capacitors out at cfb=0, and a 0.01 um2
* floor keeps the model's mismatch term finite there
XCFP outn jp sky130_fd_pr__cap_mim_m3_1 W={sqrt(cfb/0.002 + 0.01) - 0.15} L={sqrt(cfb/0.002 + 0.01) - 0.15} m={cfb > 0 ? 1 : 0}
XCFN outp jn sky130_fd_pr__cap_mim_m3_1 W={sqrt(cfb/0.002 + 0.01) - 0.15} L={sqrt(cfb/0.002 + 0.01) - 0.15} m={cfb > 0 ? 1 : 0}

* the integrator network in the wide setting crosses above 100 MHz, so its sweep runs a decade
* further for the roll-off
.csparam sweep_stop={cfb > 0 ? 1e10 : 1e9}

.control
set num_threads=1
ac dec 20 100 $&sweep_stop
let vret = (v(jp) - v(jn)) / 2
let vfwd = (v(inp) - v(inn)) / 2
alter VINJP acmag=0
alter VINJN acmag=0
alter IINJP acmag=1
alter IINJN acmag=1
alter IINJN acphase=180
ac dec 20 100 $&sweep_stop
let ifwd = (i(VINJN) - i(VINJP)) / 2
let iret = 1 - ifwd
set wr_vecnames
set wr_singlescale
let vret = ac1.vret
let vfwd = ac1.vfwd
wrdata loop.txt vret vfwd iret ifwd
.endc
.end

herdcm gain-2 loop, differential loop gain

.include cells/herdcm.spice
.include benches/gain2.spice

* input common-mode offset, set by the rows that sweep the range
.param cm_shift=0
* specified channel unless a row sets the wide one
.param wide=0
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

.control
set num_threads=1
ac dec 20 100 1e9
let vret = (v(jp) - v(jn)) / 2
let vfwd = (v(inp) - v(inn)) / 2
alter VINJP acmag=0
alter VINJN acmag=0
alter IINJP acmag=1
alter IINJN acmag=1
alter IINJN acphase=180
ac dec 20 100 1e9
let ifwd = (i(VINJN) - i(VINJP)) / 2
let iret = 1 - ifwd
set wr_vecnames
set wr_singlescale
let vret = ac1.vret
let vfwd = ac1.vfwd
wrdata loop.txt vret vfwd iret ifwd
.endc
.end

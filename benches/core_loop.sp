herdcm_core alone in the gain-2 loop, differential loop gain

.include benches/gain2.spice

* specified channel unless a row sets the wide one
.param wide=0
VDD vdd 0 {vdd}
IBIAS vdd ibias 20u
VWIDE wset 0 {vdd*wide}
RWIDE wset wide 1k
VCM src 0 {vdd/2}

* injection between each junction (return) and its gate (forward)
XNET src src jp jn outp outn 0 gain2
VINJP inp jp dc 0 ac 1
VINJN inn jn dc 0 ac 1 180
IINJP 0 jp dc 0 ac 0
IINJN 0 jn dc 0 ac 0

* both common-mode loops closed as at the top level
XCORE vdd 0 inp inn outp outn ibias ctl1 ref1 ctl2 ctl1 ctl2 wide herdcm_core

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

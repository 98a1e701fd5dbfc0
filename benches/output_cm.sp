herdcm output common mode against input common mode

.include cells/herdcm.spice
.include benches/gain2.spice

* specified channel unless a row sets the wide one
.param wide=0
VDD vdd 0 {vdd}
IBIAS vdd ibias 20u
VWIDE wset 0 {vdd*wide}
RWIDE wset wide 1k
VHALF mid 0 {vdd/2}
VSWEEP cm mid 0
VDP srcp cm 0
VDN cm srcn 0
VT1 t1 0 {vdd*floor(code/2)}
VT0 t0 0 {vdd*(code-2*floor(code/2))}
RT1 t1 test1 1k
RT0 t0 test0 1k
CBUS atb 0 20p

XNET srcp srcn inp inn outp outn 0 gain2
XDUT vdd 0 inp inn outp outn ibias wide test1 test0 atb herdcm

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* every point of a dc sweep starts again from gmin stepping under the sign-off settings,
* about 1.3 s a point on the extracted core, and the error is linear in the input
* common mode, so the sweep steps 40 mV
dc VSWEEP -0.12 0.12 0.04
let vcm = v(cm)
let outp = v(outp)
let outn = v(outn)
let half = v(mid)
setscale vcm
wrdata output_cm.txt outp outn half

* rated swing, 1.2 Vpp differential output at its peak
alter VDP dc=0.15
alter VDN dc=0.15
dc VSWEEP -0.12 0.12 0.04
let vcm = v(cm)
let outp = v(outp)
let outn = v(outn)
let half = v(mid)
setscale vcm
wrdata swing.txt outp outn half
.endc
.end

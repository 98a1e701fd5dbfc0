herdcm start-up from a supply ramp

.include cells/herdcm.spice
.include benches/gain2.spice

* specified channel unless a row sets the wide one
.param wide=0

* supply, bias, setting and the driving stage's level all rise together
VDD vdd 0 pwl(0 0 0.1u 0 2.1u {vdd})
IBIAS vdd ibias pwl(0 0 0.1u 0 2.1u 20u)
VWIDE wset 0 pwl(0 0 0.1u 0 2.1u {vdd*wide})
RWIDE wset wide 1k
VCM src 0 pwl(0 0 0.1u 0 2.1u {vdd/2})
VT1 t1 0 0
VT0 t0 0 0
RT1 t1 test1 1k
RT0 t0 test0 1k
CBUS atb 0 20p

XNET src src inp inn outp outn 0 gain2
XDUT vdd 0 inp inn outp outn ibias wide test1 test0 atb herdcm

.control
set num_threads=1
tran 10n 30u
let half = v(vdd) / 2
let errp = abs(v(outp) - half)
let errn = abs(v(outn) - half)
let worst = (errp + errn + abs(errp - errn)) / 2
let outside = worst gt 0.02
let last = vecmax(outside * time)
let late = (last - 2.1u) * 1e6
let settle_us = (late + abs(late)) / 2
echo "settle_us = $&settle_us"
.endc
.end

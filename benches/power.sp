herdcm idle supply power

.include cells/herdcm.spice
.include benches/gain2.spice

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

XNET src src inp inn outp outn 0 gain2
XDUT vdd 0 inp inn outp outn ibias wide test1 test0 atb herdcm

.control
set num_threads=1
tran 10n 10u
meas tran idd avg i(VDD) from=8u to=10u
let power_mw = -1000 * idd * v(vdd)[0]
echo "power_mw = $&power_mw"
.endc
.end

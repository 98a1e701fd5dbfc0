herdcm differential step in the gain-2 loop

.include cells/herdcm.spice
.include benches/gain2.spice

* specified channel unless a row sets the wide one
.param wide=0
VDD vdd 0 {vdd}
IBIAS vdd ibias 20u
VWIDE wset 0 {vdd*wide}
RWIDE wset wide 1k
VCM cm 0 {vdd/2}
VSTP srcp cm pwl(0 0 2u 0 2.001u 0.1)
VSTN cm srcn pwl(0 0 2u 0 2.001u 0.1)
VT1 t1 0 0
VT0 t0 0 0
RT1 t1 test1 1k
RT0 t0 test0 1k
CBUS atb 0 20p

XNET srcp srcn inp inn outp outn 0 gain2
XDUT vdd 0 inp inn outp outn ibias wide test1 test0 atb herdcm

.control
set num_threads=1
tran 2n 8u
let vout = v(outp) - v(outn)
let vin = v(srcp) - v(srcn)
meas tran out_before find vout at=1.9u
meas tran out_after find vout at=8u
meas tran in_before find vin at=1.9u
meas tran in_after find vin at=8u
let gain = (out_after - out_before) / (in_after - in_before)
let gain_error_pct = 100 * abs(gain - 2) / 2
echo "gain = $&gain"
echo "gain_error_pct = $&gain_error_pct"
set wr_vecnames
set wr_singlescale
wrdata step.txt vin vout
.endc
.end

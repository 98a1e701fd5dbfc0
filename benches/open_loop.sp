herdcm open-loop differential gain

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

* loop opened between each junction and its gate, the 60 kOhm loads kept
XNET src src jp jn outp outn 0 gain2
LBRKP jp inp 1e6
LBRKN jn inn 1e6
VACP acp 0 dc 0 ac 0.5
VACN acn 0 dc 0 ac 0.5 180
CACP acp inp 1
CACN acn inn 1

XDUT vdd 0 inp inn outp outn ibias wide test1 test0 atb herdcm

.control
set num_threads=1
ac dec 20 1 1e9
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_mag = db(gain)
meas ac gain_low find gain_mag at=10
meas ac ugf when gain_mag=0 fall=1
let ugf_mhz = ugf / 1e6
echo "gain_db = $&gain_low"
echo "ugf_mhz = $&ugf_mhz"
let gain_phase = 180 / pi * cph(gain)
set wr_vecnames
set wr_singlescale
wrdata open_loop.txt gain_mag gain_phase
.endc
.end

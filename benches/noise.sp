herdcm input-referred noise of the bare OTA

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

* loop opened at the gates, so the resistors' noise is shorted there
XNET src src jp jn outp outn 0 gain2
LBRKP jp inp 1e6
LBRKN jn inn 1e6
VIN acp 0 dc 0 ac 1
CACP acp inp 1
CACN 0 inn 1

XDUT vdd 0 inp inn outp outn ibias wide test1 test0 atb herdcm

.control
set num_threads=1
noise v(outp, outn) VIN dec 10 1e3 1e8
setplot noise1
let vn = inoise_spectrum
set wr_vecnames
set wr_singlescale
wrdata noise.txt vn

* ngspice measures no noise plot, so the spectrum is read in an ac plot of the same sweep
ac dec 10 1e3 1e8
let vn = noise1.inoise_spectrum
let vn_at = 0
meas ac vn_at find vn at=1e6 > /dev/null
if vn_at > 0
  let vn_nv = vn_at * 1e9
  echo "vn_nv = $&vn_nv"
else
  echo "no noise read at 1 MHz"
end
.endc
.end

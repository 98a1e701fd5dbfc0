herdcm whole circuit, 1 MHz sine while TEST steps through every code

.include cells/herdcm.spice
.include benches/gain2.spice

* specified channel unless a row sets the wide one
.param wide=0
VDD vdd 0 {vdd}
IBIAS vdd ibias 20u
VWIDE wset 0 {vdd*wide}
RWIDE wset wide 1k
VCM cm 0 {vdd/2}
VSIGP srcp cm sin(0 0.15 1meg)
VSIGN cm srcn sin(0 0.15 1meg)
VT1 t1 0 pwl(0 0 50u 0 50.001u {vdd})
VT0 t0 0 pwl(0 0 25u 0 25.001u {vdd} 50u {vdd} 50.001u 0 75u 0 75.001u {vdd})
RT1 t1 test1 1k
RT0 t0 test0 1k
CBUS atb 0 20p

XNET srcp srcn inp inn outp outn 0 gain2
XDUT vdd 0 inp inn outp outn ibias wide test1 test0 atb herdcm

.control
set num_threads=1
tran 5n 100u 0 5n
let vout = v(outp) - v(outn)
let vin = v(srcp) - v(srcn)
let sine = sin(2 * pi * 1e6 * time)
let cosine = cos(2 * pi * 1e6 * time)
let out_sin = vout * sine
let out_cos = vout * cosine
let in_sin = vin * sine
let in_cos = vin * cosine

* gain over the last 10 cycles of each code
let gain_error_pct = 0
foreach start 15e-6 40e-6 65e-6 90e-6
  let stop = $start + 10e-6
  meas tran os integ out_sin from=$start to=$&stop
  meas tran oc integ out_cos from=$start to=$&stop
  meas tran is integ in_sin from=$start to=$&stop
  meas tran ic integ in_cos from=$start to=$&stop
  let gain = sqrt(os^2 + oc^2) / sqrt(is^2 + ic^2)
  let miss = 100 * abs(gain - 2) / 2
  echo "code window from $start: gain $&gain"
  let gain_error_pct = (gain_error_pct + miss + abs(gain_error_pct - miss)) / 2
end
echo "gain_error_pct = $&gain_error_pct"

* output common mode in the 5 us after each code change, then from 10 us to the next
let error = abs((v(outp) + v(outn)) / 2 - v(vdd) / 2)
let code_excursion_mv = 0
let code_settle_mv = 0
foreach change 25 50 75
  let early = (time ge $change * 1e-6) * (time le ($change + 5) * 1e-6)
  let late = (time ge ($change + 10) * 1e-6) * (time le ($change + 25) * 1e-6)
  let peak = 1000 * vecmax(early * error)
  let left = 1000 * vecmax(late * error)
  let code_excursion_mv = (code_excursion_mv + peak + abs(code_excursion_mv - peak)) / 2
  let code_settle_mv = (code_settle_mv + left + abs(code_settle_mv - left)) / 2
end

* a run cut short would leave the last window part empty
if vecmax(time) lt 99.999e-6
  echo "function: the run ends before its last window"
else
  echo "code_excursion_mv = $&code_excursion_mv"
  echo "code_settle_mv = $&code_settle_mv"
end

let outp = v(outp)
let outn = v(outn)
let atb = v(atb)
let srcp = v(srcp)
let srcn = v(srcn)
set wr_vecnames
set wr_singlescale
wrdata function.txt outp outn atb srcp srcn
.endc
.end

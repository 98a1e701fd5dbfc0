herdcm setting changed while a 1 MHz sine runs

.include cells/herdcm.spice
.include benches/gain2.spice

VDD vdd 0 {vdd}
IBIAS vdd ibias 20u
VCM cm 0 {vdd/2}
VSIGP srcp cm sin(0 0.15 1meg)
VSIGN cm srcn sin(0 0.15 1meg)
VT1 t1 0 0
VT0 t0 0 0
RT1 t1 test1 1k
RT0 t0 test0 1k
CBUS atb 0 20p

* wide at 10 us, specified again at 30 us
VWIDE wset 0 pwl(0 0 10u 0 10.005u {vdd} 30u {vdd} 30.005u 0)
RWIDE wset wide 1k

XNET srcp srcn inp inn outp outn 0 gain2
XDUT vdd 0 inp inn outp outn ibias wide test1 test0 atb herdcm

.control
set num_threads=1
tran 5n 50u 0 5n
let vout = v(outp) - v(outn)
let vin = v(srcp) - v(srcn)
let sine = sin(2 * pi * 1e6 * time)
let cosine = cos(2 * pi * 1e6 * time)
let out_sin = vout * sine
let out_cos = vout * cosine
let in_sin = vin * sine
let in_cos = vin * cosine
let error = abs((v(outp) + v(outn)) / 2 - v(vdd) / 2)

* gain over five cycles from 5 us after each change, and over the five before the next
let gain_shift_pct = 0
let cm_error_mv = 0
foreach change 10 30
  foreach delay 5 15
    let start = ($change + $delay) * 1e-6
    let stop = start + 5e-6
    meas tran os integ out_sin from=$&start to=$&stop > /dev/null
    meas tran oc integ out_cos from=$&start to=$&stop > /dev/null
    meas tran is integ in_sin from=$&start to=$&stop > /dev/null
    meas tran ic integ in_cos from=$&start to=$&stop > /dev/null
    let gain_$delay = sqrt(os^2 + oc^2) / sqrt(is^2 + ic^2)
  end
  echo "change at $change us: gain $&gain_5 after 5 us, $&gain_15 settled"
  let shift = 100 * abs(gain_5 - gain_15) / gain_15
  let gain_shift_pct = (gain_shift_pct + shift + abs(gain_shift_pct - shift)) / 2
  let late = (time ge ($change + 5) * 1e-6) * (time le ($change + 20) * 1e-6)
  let left = 1000 * vecmax(late * error)
  let cm_error_mv = (cm_error_mv + left + abs(cm_error_mv - left)) / 2
end

* a run cut short would leave the last windows part empty
if vecmax(time) lt 49.999e-6
  echo "mode_change: the run ends before its last window"
else
  echo "gain_shift_pct = $&gain_shift_pct"
  echo "cm_error_mv = $&cm_error_mv"
end

let outp = v(outp)
let outn = v(outn)
let wide = v(wide)
set wr_vecnames
set wr_singlescale
wrdata mode_change.txt outp outn wide
.endc
.end

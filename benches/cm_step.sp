herdcm output common mode after a step of the source common mode

.include cells/herdcm.spice
.include benches/gain2.spice

* specified channel unless a row sets the wide one
.param wide=0
VDD vdd 0 {vdd}
IBIAS vdd ibias 20u
VWIDE wset 0 {vdd*wide}
RWIDE wset wide 1k
VT1 t1 0 0
VT0 t0 0 0
RT1 t1 test1 1k
RT0 t0 test0 1k
CBUS atb 0 20p

* 300 mV up at 2 us and back at 6 us, 300 mV down at 10 us and back at 14 us
VCM src 0 pwl(0 {vdd/2} 2u {vdd/2} 2.005u {vdd/2 + 0.3} 6u {vdd/2 + 0.3} 6.005u {vdd/2}
+ 10u {vdd/2} 10.005u {vdd/2 - 0.3} 14u {vdd/2 - 0.3} 14.005u {vdd/2})

XNET src src inp inn outp outn 0 gain2
XDUT vdd 0 inp inn outp outn ibias wide test1 test0 atb herdcm

.control
set num_threads=1
tran 2n 18u
let error = abs((v(outp) + v(outn)) / 2 - v(vdd) / 2)

* kick in the 2 us after each step, then what is left until the next
let kick_mv = 0
let settle_error_mv = 0
foreach step 2e-6 6e-6 10e-6 14e-6
  let early = (time ge $step) * (time le ($step + 2e-6))
  let late = (time ge ($step + 2e-6)) * (time le ($step + 4e-6))
  let kick = 1000 * vecmax(early * error)
  let left = 1000 * vecmax(late * error)
  let kick_mv = (kick_mv + kick + abs(kick_mv - kick)) / 2
  let settle_error_mv = (settle_error_mv + left + abs(settle_error_mv - left)) / 2
end

* a run cut short would leave the last window part empty
if vecmax(time) lt 17.999e-6
  echo "cm_step: the run ends before its last window"
else
  echo "kick_mv = $&kick_mv"
  echo "settle_error_mv = $&settle_error_mv"
end
.endc
.end

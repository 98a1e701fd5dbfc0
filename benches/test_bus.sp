herdcm test bus settling into 20 pF

.include cells/herdcm.spice
.include benches/gain2.spice

* specified channel unless a row sets the wide one
.param wide=0
VDD vdd 0 {vdd}
IBIAS vdd ibias 20u
VWIDE wset 0 {vdd*wide}
RWIDE wset wide 1k
VCM src 0 {vdd/2}
VT1 t1 0 pwl(0 0 2u 0 2.001u {vdd*floor(code/2)})
VT0 t0 0 pwl(0 0 2u 0 2.001u {vdd*(code-2*floor(code/2))})
RT1 t1 test1 1k
RT0 t0 test0 1k
CBUS atb 0 20p

* tester relays park the bus at a rail, then let go before the code arrives
VRELAY relay 0 pwl(0 1 1u 1 1.01u 0)
VLOW low 0 0
VHIGH high 0 1
SLOW atb 0 relay low relay_model
SHIGH atb vdd relay high relay_model
.model relay_model sw vt=0.5 vh=0.1 ron=100 roff=1e12

* one-hot weights pick the node that the code selects
VW1 w1 0 {code*(code-2)*(code-3)/2}
VW2 w2 0 {code*(code-1)*(3-code)/2}
VW3 w3 0 {code*(code-1)*(code-2)/6}

XNET src src inp inn outp outn 0 gain2
XDUT vdd 0 inp inn outp outn ibias wide test1 test0 atb herdcm

.control
set num_threads=1
let error_mv = 0
let recovery_us = 0
let excursion_mv = 0
let drift_mv = 0
let settle_us = 0
foreach rail 0 1
  if $rail = 1
    alter VLOW dc=1
    alter VHIGH dc=0
  end
  tran 20n 22u
  let selected = v(w1) * v(xdut.ctl1) + v(w2) * v(xdut.ref1) + v(w3) * v(xdut.ctl2)
  meas tran bus find v(atb) at=22u
  meas tran node find selected at=22u
  * bus isolation, read at code 00 only
  meas tran parked find v(atb) at=21.01u
  let shift = 1000 * abs(parked - $rail * v(vdd)[0])
  let drift_mv = (drift_mv + shift + abs(drift_mv - shift)) / 2
  let miss = 1000 * abs(bus - node)
  let error_mv = (error_mv + miss + abs(error_mv - miss)) / 2
  let away = abs(v(atb) - selected) gt 0.005
  let slow = (vecmax(away * time) - 2u) * 1e6
  let settle_us = (settle_us + slow + abs(settle_us - slow)) / 2
  let half = v(vdd) / 2
  let errp = abs(v(outp) - half)
  let errn = abs(v(outn) - half)
  let worst = (errp + errn + abs(errp - errn)) / 2
  let after = time gt 2u
  let peak = 1000 * vecmax(after * worst)
  let excursion_mv = (excursion_mv + peak + abs(excursion_mv - peak)) / 2
  let outside = worst gt 0.02
  let late = (vecmax(outside * time) - 2u) * 1e6
  let late = (late + abs(late)) / 2
  let recovery_us = (recovery_us + late + abs(recovery_us - late)) / 2
end
echo "error_mv = $&error_mv"
echo "recovery_us = $&recovery_us"
echo "excursion_mv = $&excursion_mv"
echo "drift_mv = $&drift_mv"
echo "settle_us = $&settle_us"
.endc
.end

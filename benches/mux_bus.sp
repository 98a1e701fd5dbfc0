test mux alone, bus settling into 20 pF from each node

* each node at its level through its resistance, both given for each corner
VCTL1 ctl1_level 0 {ctl1_v}
RCTL1 ctl1_level ctl1 {ctl1_ohm}
VREF1 ref1_level 0 {ref1_v}
RREF1 ref1_level ref1 {ref1_ohm}
VCTL2 ctl2_level 0 {ctl2_v}
RCTL2 ctl2_level ctl2 {ctl2_ohm}

VDD vdd 0 {vdd}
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

XDUT vdd 0 test1 test0 ctl1 ref1 ctl2 atb test_mux

.control
set num_threads=1
let error_mv = 0
let drift_mv = 0
foreach rail 0 1
  if $rail = 1
    alter VLOW dc=1
    alter VHIGH dc=0
  end
  tran 20n 22u
  let selected = v(w1) * v(ctl1) + v(w2) * v(ref1) + v(w3) * v(ctl2)
  meas tran bus find v(atb) at=22u
  meas tran node find selected at=22u
  let miss = 1000 * abs(bus - node)
  let error_mv = (error_mv + miss + abs(error_mv - miss)) / 2
  * isolation, read at code 00 only, 20 us after the relay lets go
  meas tran parked find v(atb) at=21.01u
  let shift = 1000 * abs(parked - $rail * v(vdd)[0])
  let drift_mv = (drift_mv + shift + abs(drift_mv - shift)) / 2
end
echo "error_mv = $&error_mv"
echo "drift_mv = $&drift_mv"
.endc
.end

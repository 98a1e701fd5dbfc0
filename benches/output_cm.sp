herdcm output common mode against input common mode

.include cells/herdcm.spice
.include benches/gain2.spice

VDD vdd 0 {vdd}
IBIAS vdd ibias 20u
VHALF mid 0 {vdd/2}
VSWEEP cm mid 0
VDP srcp cm 0
VDN cm srcn 0
VT1 t1 0 {vdd*floor(code/2)}
VT0 t0 0 {vdd*(code-2*floor(code/2))}
RT1 t1 test1 1k
RT0 t0 test0 1k
CBUS atb 0 20p

XNET srcp srcn inp inn outp outn 0 gain2
XDUT vdd 0 inp inn outp outn ibias test1 test0 atb herdcm

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc VSWEEP -0.12 0.12 0.005
let vcm = v(cm)
let outp = v(outp)
let outn = v(outn)
let half = v(mid)
setscale vcm
wrdata output_cm.txt outp outn half

* least headroom over the sweep
let tail_vds_min = vecmin(v(xdut.xcore.xota.tail))
let pair_vds_min = vecmin(v(xdut.xcore.vo1p) - v(xdut.xcore.xota.tail))
let loop1_tail_vds_min = vecmin(v(xdut.xcore.xloop1.taila))
let loop1_sense_vds = vecmin(v(xdut.xcore.xloop1.sense) - v(xdut.xcore.xloop1.taila))
let loop1_ref_vds = vecmin(v(xdut.xcore.xloop1.refside) - v(xdut.xcore.xloop1.taila))
let loop1_pair_vds_min = (loop1_sense_vds + loop1_ref_vds - abs(loop1_sense_vds - loop1_ref_vds)) / 2
let loop2_tail_vds_min = vecmin(v(xdut.xcore.xloop2.taila))
let loop2_sense_vds = vecmin(v(xdut.xcore.xloop2.sense) - v(xdut.xcore.xloop2.taila))
let loop2_ref_vds = vecmin(v(xdut.xcore.xloop2.refside) - v(xdut.xcore.xloop2.taila))
let loop2_pair_vds_min = (loop2_sense_vds + loop2_ref_vds - abs(loop2_sense_vds - loop2_ref_vds)) / 2
echo "tail_vds_min = $&tail_vds_min"
echo "pair_vds_min = $&pair_vds_min"
echo "loop1_tail_vds_min = $&loop1_tail_vds_min"
echo "loop1_pair_vds_min = $&loop1_pair_vds_min"
echo "loop2_tail_vds_min = $&loop2_tail_vds_min"
echo "loop2_pair_vds_min = $&loop2_pair_vds_min"

* rated swing, 1.2 Vpp differential output at its peak
alter VDP dc=0.15
alter VDN dc=0.15
dc VSWEEP -0.12 0.12 0.005
let vcm = v(cm)
let outp = v(outp)
let outn = v(outn)
let half = v(mid)
setscale vcm
wrdata swing.txt outp outn half
.endc
.end

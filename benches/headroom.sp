herdcm headroom of every current source and pair

.include cells/herdcm.spice
.include benches/gain2.spice

.param cm_shift=0
VDD vdd 0 {vdd}
IBIAS vdd ibias 20u
VCM src 0 {vdd/2 + cm_shift}
RT1 0 test1 1k
RT0 0 test0 1k
CBUS atb 0 20p

XNET src src inp inn outp outn 0 gain2
XDUT vdd 0 inp inn outp outn ibias test1 test0 atb herdcm

.control
set num_threads=1
op

* vds - vdsat of each device, in mV
let tail_mv = 1000 * (@m.xdut.xcore.xota.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xota.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let pair_p = @m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_n = @m.xdut.xcore.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_mv = 1000 * (pair_p + pair_n - abs(pair_p - pair_n)) / 2
let loop1_a = @m.xdut.xcore.xloop1.xmta.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xloop1.xmta.msky130_fd_pr__nfet_01v8[vdsat]
let loop1_b = @m.xdut.xcore.xloop1.xmtb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xloop1.xmtb.msky130_fd_pr__nfet_01v8[vdsat]
let loop1_tail_mv = 1000 * (loop1_a + loop1_b - abs(loop1_a - loop1_b)) / 2
let loop2_a = @m.xdut.xcore.xloop2.xmta.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xloop2.xmta.msky130_fd_pr__nfet_01v8[vdsat]
let loop2_b = @m.xdut.xcore.xloop2.xmtb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xloop2.xmtb.msky130_fd_pr__nfet_01v8[vdsat]
let loop2_tail_mv = 1000 * (loop2_a + loop2_b - abs(loop2_a - loop2_b)) / 2
let sink_p = @m.xdut.xcore.xota.xm9.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
let sink_n = @m.xdut.xcore.xota.xm10.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xota.xm10.msky130_fd_pr__nfet_01v8[vdsat]
let sink_mv = 1000 * (sink_p + sink_n - abs(sink_p - sink_n)) / 2
let replica_source_mv = 1000 * (@m.xdut.xcore.xloop1.xmrs.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xloop1.xmrs.msky130_fd_pr__nfet_01v8[vdsat])
print tail_mv pair_mv loop1_tail_mv loop2_tail_mv sink_mv replica_source_mv
.endc
.end

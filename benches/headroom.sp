herdcm headroom of every current source and pair

.include cells/herdcm.spice
.include benches/gain2.spice

.param cm_shift=0
* specified channel unless a row sets the wide one
.param wide=0
.csparam setting={wide}
VDD vdd 0 {vdd}
IBIAS vdd ibias 20u
VWIDE wset 0 {vdd*wide}
RWIDE wset wide 1k
VCM src 0 {vdd/2 + cm_shift}
RT1 0 test1 1k
RT0 0 test0 1k
CBUS atb 0 20p

XNET src src inp inn outp outn 0 gain2
XDUT vdd 0 inp inn outp outn ibias wide test1 test0 atb herdcm

.control
set num_threads=1
op

* nfets give vds - vdsat, pfets |vds| - |vdsat|, the least of each group in mV
* the switched fingers join their groups in the wide setting alone, since they are off otherwise
define least(a, b) (a + b - abs(a - b)) / 2

* stage one
let tail = @m.xdut.xcore.xota.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xota.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let pair_p = @m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_n = @m.xdut.xcore.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let load_p = abs(@m.xdut.xcore.xota.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm3.msky130_fd_pr__pfet_01v8[vdsat])
let load_n = abs(@m.xdut.xcore.xota.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm4.msky130_fd_pr__pfet_01v8[vdsat])
let cm_diode_p = abs(@m.xdut.xcore.xota.xmdp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xmdp.msky130_fd_pr__pfet_01v8[vdsat])
let cm_diode_n = abs(@m.xdut.xcore.xota.xmdn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xmdn.msky130_fd_pr__pfet_01v8[vdsat])
let cm_cross_p = abs(@m.xdut.xcore.xota.xmxp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xmxp.msky130_fd_pr__pfet_01v8[vdsat])
let cm_cross_n = abs(@m.xdut.xcore.xota.xmxn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xmxn.msky130_fd_pr__pfet_01v8[vdsat])
if setting > 0.5
  let tail = least(tail, @m.xdut.xcore.xota.xmtw.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xota.xmtw.msky130_fd_pr__nfet_01v8[vdsat])
end
let tail_mv = 1000 * tail
let pair_mv = 1000 * least(pair_p, pair_n)
let load_mv = 1000 * least(load_p, load_n)
let cm_load_mv = 1000 * least(least(cm_diode_p, cm_diode_n), least(cm_cross_p, cm_cross_n))

* stage two
let stage2_p = abs(@m.xdut.xcore.xota.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let stage2_n = abs(@m.xdut.xcore.xota.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm6.msky130_fd_pr__pfet_01v8[vdsat])
let sink_p = @m.xdut.xcore.xota.xm9.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
let sink_n = @m.xdut.xcore.xota.xm10.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xota.xm10.msky130_fd_pr__nfet_01v8[vdsat]
if setting > 0.5
  let stage2_p = least(stage2_p, abs(@m.xdut.xcore.xota.xm5w.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm5w.msky130_fd_pr__pfet_01v8[vdsat]))
  let stage2_n = least(stage2_n, abs(@m.xdut.xcore.xota.xm6w.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm6w.msky130_fd_pr__pfet_01v8[vdsat]))
  let sink_p = least(sink_p, @m.xdut.xcore.xota.xm9w.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xota.xm9w.msky130_fd_pr__nfet_01v8[vdsat])
  let sink_n = least(sink_n, @m.xdut.xcore.xota.xm10w.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xota.xm10w.msky130_fd_pr__nfet_01v8[vdsat])
end
let stage2_mv = 1000 * least(stage2_p, stage2_n)
let sink_mv = 1000 * least(sink_p, sink_n)

* loop one
let loop1_ta = @m.xdut.xcore.xloop1.xmta.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xloop1.xmta.msky130_fd_pr__nfet_01v8[vdsat]
let loop1_tb = @m.xdut.xcore.xloop1.xmtb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xloop1.xmtb.msky130_fd_pr__nfet_01v8[vdsat]
let loop1_a1 = @m.xdut.xcore.xloop1.xma1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xloop1.xma1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let loop1_a2 = @m.xdut.xcore.xloop1.xma2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xloop1.xma2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let loop1_b1 = @m.xdut.xcore.xloop1.xmb1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xloop1.xmb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let loop1_b2 = @m.xdut.xcore.xloop1.xmb2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xloop1.xmb2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let loop1_os = abs(@m.xdut.xcore.xloop1.xmos.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xloop1.xmos.msky130_fd_pr__pfet_01v8[vdsat])
let loop1_no = @m.xdut.xcore.xloop1.xmno.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xloop1.xmno.msky130_fd_pr__nfet_01v8[vdsat]
let loop1_tail_mv = 1000 * least(loop1_ta, loop1_tb)
let loop1_pair_mv = 1000 * least(least(loop1_a1, loop1_a2), least(loop1_b1, loop1_b2))
let loop1_output_mv = 1000 * least(loop1_os, loop1_no)
let replica_source = @m.xdut.xcore.xloop1.xmrs.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xloop1.xmrs.msky130_fd_pr__nfet_01v8[vdsat]
if setting > 0.5
  let replica_source = least(replica_source, @m.xdut.xcore.xloop1.xmrsw.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xloop1.xmrsw.msky130_fd_pr__nfet_01v8[vdsat])
end
let replica_source_mv = 1000 * replica_source

* loop two
let loop2_ta = @m.xdut.xcore.xloop2.xmta.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xloop2.xmta.msky130_fd_pr__nfet_01v8[vdsat]
let loop2_tb = @m.xdut.xcore.xloop2.xmtb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xloop2.xmtb.msky130_fd_pr__nfet_01v8[vdsat]
let loop2_a1 = @m.xdut.xcore.xloop2.xma1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xloop2.xma1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let loop2_a2 = @m.xdut.xcore.xloop2.xma2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xloop2.xma2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let loop2_b1 = @m.xdut.xcore.xloop2.xmb1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xloop2.xmb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let loop2_b2 = @m.xdut.xcore.xloop2.xmb2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xloop2.xmb2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let loop2_os = abs(@m.xdut.xcore.xloop2.xmos.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xloop2.xmos.msky130_fd_pr__pfet_01v8[vdsat])
let loop2_no = @m.xdut.xcore.xloop2.xmno.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xloop2.xmno.msky130_fd_pr__nfet_01v8[vdsat]
let loop2_tail_mv = 1000 * least(loop2_ta, loop2_tb)
let loop2_pair_mv = 1000 * least(least(loop2_a1, loop2_a2), least(loop2_b1, loop2_b2))
let loop2_output_mv = 1000 * least(loop2_os, loop2_no)

print tail_mv pair_mv load_mv cm_load_mv stage2_mv sink_mv loop1_tail_mv loop1_pair_mv loop1_output_mv loop2_tail_mv loop2_pair_mv loop2_output_mv replica_source_mv
.endc
.end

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
let margin_tail = 1000 * (@m.xdut.xcore.xota.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xota.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let margin_pair = 1000 * (@m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_loop1_tail = 1000 * (@m.xdut.xcore.xloop1.xmta.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xloop1.xmta.msky130_fd_pr__nfet_01v8[vdsat])
let margin_loop1_pair = 1000 * (@m.xdut.xcore.xloop1.xma1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xloop1.xma1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_loop2_tail = 1000 * (@m.xdut.xcore.xloop2.xmta.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xloop2.xmta.msky130_fd_pr__nfet_01v8[vdsat])
let margin_loop2_pair = 1000 * (@m.xdut.xcore.xloop2.xma1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xloop2.xma1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_sink = 1000 * (@m.xdut.xcore.xota.xm9.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat])
let margin_stage2 = 1000 * (@m.xdut.xcore.xota.xm5.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xota.xm5.msky130_fd_pr__pfet_01v8[vdsat])
print margin_tail margin_pair margin_loop1_tail margin_loop1_pair margin_loop2_tail margin_loop2_pair margin_sink margin_stage2
let n_ref1 = v(xdut.ref1)
let n_vo1 = v(xdut.xcore.vo1p)
let n_ctl1 = v(xdut.ctl1)
let n_ctl2 = v(xdut.ctl2)
let n_out = v(outp)
let n_inp = v(inp)
let n_tail1 = v(xdut.xcore.xloop1.taila)
let vgs_loop1 = @m.xdut.xcore.xloop1.xma1.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vdsat_loop1_tail = @m.xdut.xcore.xloop1.xmta.msky130_fd_pr__nfet_01v8[vdsat]
let g1 = 1e6*@m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
let g3 = 1e6*@m.xdut.xcore.xota.xm3.msky130_fd_pr__pfet_01v8[gds]
let g5 = 1e6*@m.xdut.xcore.xota.xm5.msky130_fd_pr__pfet_01v8[gds]
let g9 = 1e6*@m.xdut.xcore.xota.xm9.msky130_fd_pr__nfet_01v8[gds]
let gm1 = 1e6*@m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm5 = 1e6*@m.xdut.xcore.xota.xm5.msky130_fd_pr__pfet_01v8[gm]
let gdt = 1e6*@m.xdut.xcore.xota.xmt.msky130_fd_pr__nfet_01v8[gds]
print g1 g3 g5 g9 gm1 gm5 gdt
print n_ref1 n_vo1 n_ctl1 n_ctl2 n_out n_inp n_tail1 vgs_loop1 vdsat_loop1_tail
.endc
.end

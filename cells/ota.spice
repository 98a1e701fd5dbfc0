.subckt ota VDD VSS INP INN OUTP OUTN IBIAS VO1P VO1N PGATE NGATE WIDE WON WOFF

* bias diode
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=1 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
* 0.31 uA/um keeps every NMOS source in weak inversion, VDSsat near 50 mV at ss_cold

* stage one
XMT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=192 L=1 nf=24 ad=55.68 as=55.68 pd=397.92 ps=397.92
* 60 uA tail, saturated at ss_cold with the input common mode 100 mV low
XMTW TAIL GTW VSS VSS sky130_fd_pr__nfet_01v8 W=88 L=1 nf=11 ad=25.52 as=25.52 pd=182.38 ps=182.38
* eleven more fingers in the wide setting, 1.46 times the tail, so the pair's density
* rises less than stage two's and the tail keeps its headroom at ss_cold
XM1 VO1P INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XM2 VO1N INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* 20 um2 a device for 1.7 mV pair sigma, L = 1 for stage-one gain
XM3 VO1P PGATE VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XM4 VO1N PGATE VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* long loads for gain and small gm3/gm1

* common-mode load
XMDP VO1P VO1P SDP VDD sky130_fd_pr__pfet_01v8 W=8 L=0.25 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMDN VO1N VO1N SDN VDD sky130_fd_pr__pfet_01v8 W=8 L=0.25 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* diodes at the replica's length, so their current follows REF1 (1.3 uA at tt)
XMXP VO1P VO1N SXP VDD sky130_fd_pr__pfet_01v8 W=12 L=0.25 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMXN VO1N VO1P SXN VDD sky130_fd_pr__pfet_01v8 W=12 L=0.25 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
* cross-coupled at 1.5 times the diodes: about 28 uS a side for the common mode and -1 uS
* for the difference, well inside the 5 uS or more that the pair and loads leave
XRSDP VDD SDP VSS sky130_fd_pr__res_high_po W=0.35 L=26
XRSDN VDD SDN VSS sky130_fd_pr__res_high_po W=0.35 L=26
XRSXP VDD SXP VSS sky130_fd_pr__res_high_po W=0.35 L=26
XRSXN VDD SXN VSS sky130_fd_pr__res_high_po W=0.35 L=26
* 27 kOhm degeneration holds each gm near 1/(27k + 1/gm) over corners and mismatch

* stage two
XM5 OUTP VO1P VDD VDD sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=232 as=232 pd=1646.4 ps=1646.4
XM6 OUTN VO1N VDD VDD sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=232 as=232 pd=1646.4 ps=1646.4
* 0.28 uA/um at 220 uA keeps VSG low at ss_cold, L = 0.25 for ro
XM5W OUTP G5P VDD VDD sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=232 as=232 pd=1646.4 ps=1646.4
XM6W OUTN G5N VDD VDD sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=232 as=232 pd=1646.4 ps=1646.4
* wide setting doubles stage two at its own density, so REF1 still sets its current
XM9 OUTP NGATE VSS VSS sky130_fd_pr__nfet_01v8 W=44 L=1 nf=4 ad=12.76 as=12.76 pd=90.32 ps=90.32
XM10 OUTN NGATE VSS VSS sky130_fd_pr__nfet_01v8 W=44 L=1 nf=4 ad=12.76 as=12.76 pd=90.32 ps=90.32
* whole sink on loop two, a fixed part from IBIAS would hold a latched state with the outputs at VSS
XM9W OUTP G9 VSS VSS sky130_fd_pr__nfet_01v8 W=44 L=1 nf=4 ad=12.76 as=12.76 pd=90.32 ps=90.32
XM10W OUTN G9 VSS VSS sky130_fd_pr__nfet_01v8 W=44 L=1 nf=4 ad=12.76 as=12.76 pd=90.32 ps=90.32
* doubled sinks keep CTL2 at its level, so the test bus reads it as in the specified setting

* miller compensation
XCC1 ZP OUTP sky130_fd_pr__cap_mim_m3_1 W=19 L=19
XCC2 ZN OUTN sky130_fd_pr__cap_mim_m3_1 W=19 L=19
XCS1 CSP OUTP sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCS2 CSN OUTN sky130_fd_pr__cap_mim_m3_1 W=7 L=7
* 0.74 pF wide. the specified setting adds 0.10 pF through a switch on the low-swing side
* and keeps its 0.84 pF
XRZ1 VO1P ZMP VSS sky130_fd_pr__res_high_po W=1.41 L=2.5
XRZ2 VO1N ZMN VSS sky130_fd_pr__res_high_po W=1.41 L=2.5
XRZS1 ZMP ZP VSS sky130_fd_pr__res_high_po W=1.41 L=5
XRZS2 ZMN ZN VSS sky130_fd_pr__res_high_po W=1.41 L=5
* 850 Ohm and the switch in the specified setting, where the switch shorts the second part.
* about 2.5 kOhm in the wide setting brings the zero near the crossover, where its lead pays
* for the second pole. a longer one or a smaller capacitor gains bandwidth but costs margin at
* ss_cold, in the integrator network most

* setting
XMPD1 WIDE VDD PD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD2 PD VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak pull-down, an open pin selects the specified setting. two in series, since the
* kit's model bin above L = 8 um is invalid at ss, 125 C
XMI1P WOFF WIDE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI1N WOFF WIDE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P WON WOFF VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XMI2N WON WOFF VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84

* stage-two gate switches
XMS5NP VO1P WON G5P VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMS5PP VO1P WOFF G5P VDD sky130_fd_pr__pfet_01v8 W=60 L=0.25 nf=8 ad=17.4 as=17.4 pd=124.64 ps=124.64
XMS5NN VO1N WON G5N VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMS5PN VO1N WOFF G5N VDD sky130_fd_pr__pfet_01v8 W=60 L=0.25 nf=8 ad=17.4 as=17.4 pd=124.64 ps=124.64
* small, since their own capacitance on the first-stage output costs more bandwidth than
* their resistance against the switched fingers' gates. the pfets are 0.25 um long because at
* 0.15 um each parked one leaked 0.74 uA from VDD into the first-stage output at ff_hot,
* which cost 2.5 dB of dc gain in the specified setting
XMU5P G5P WON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5N G5N WON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink, tail gate switches
XMS9N NGATE WON G9 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS9P NGATE WOFF G9 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD9 G9 WOFF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSTN IBIAS WON GTW VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSTP IBIAS WOFF GTW VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDT GTW WOFF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* miller switches, closed in the specified setting
XMSZNP ZMP WOFF ZP VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMSZPP ZMP WON ZP VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMSZNN ZMN WOFF ZN VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMSZPN ZMN WON ZN VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMSCNP ZP WOFF CSP VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMSCPP ZP WON CSP VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMSCNN ZN WOFF CSN VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMSCPN ZN WON CSN VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
.ends

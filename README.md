# herdcm

herdcm is a fully differential two-stage OTA in SKY130 for the active-RC channel filters and ADC drivers of a low-IF receiver. It is specified in a gain-of-2 loop (20 kOhm input resistors, 40 kOhm feedback resistors, 1 pF on each output) from 1.62 to 1.98 V and -40 to 125 C, and it takes a 20 uA bias current from outside. Every characteristic is taken at exactly 20 uA, no tolerance of the bias is characterised, and the unity-gain frequency falls with a lower bias.

Two common-mode loops hold the two stages. Loop one senses the first-stage outputs with an nfet_01v8_lvt split pair and drives the first-stage pfet loads, so the first stage sits at the gate voltage that a diode-connected replica of the second stage needs for its current (REF1). Loop two senses the outputs through a compensated resistive tap string with a second split pair and drives the nfet sinks of the second stage, so the outputs sit at VDD/2 from a res_high_po divider. A diode-connected and a cross-coupled pfet on each first-stage output, each degenerated, give the first stage a strong common-mode load and almost no differential one, and loop two's split pairs are degenerated, so every loop keeps its phase margin across its band and not only at its crossover. A transmission-gate mux with a static CMOS decode puts either loop's control node or loop one's reference on an analog test bus (ATB) for production test.

A second bandwidth setting serves a wider channel whose filter keeps its resistors and halves its capacitors, so herdcm must give twice the unity-gain frequency in the same gain-2 network. With the pin WIDE high, stage two, its sinks and both halves of the replica take twice their current at their own density, the stage-one tail takes 1.46 times its current, and each Miller network switches from 0.84 pF and about 850 Ohm to 0.74 pF and about 2.5 kOhm. Every switched current finger is switched at its gate, so no switch carries DC, and REF1 and CTL2 keep their levels, so both loops and the test bus work as in the specified setting. WIDE has a weak pull-down, and an open pin selects the specified channel.

| setting | WIDE | stage two a side | stage-one tail | Miller network |
|---|---|---|---|---|
| specified channel | 0 (or open) | 220 uA | 60 uA | 0.84 pF, about 850 Ohm |
| wide channel | 1 | 440 uA | 87 uA | 0.74 pF, about 2.5 kOhm |

```
                IBIAS (20 uA)
                  |
           [bias diode] --IBIAS--+----------------+------------------+
                  |              |                |                  |
 INP --+--[stage 1: LVT pair, pfet loads]--VO1P/VO1N--[stage 2: pfet CS, nfet sinks]--+-- OUTP
 INN --+         ^ PGATE                 |              ^ NGATE     Cc + Rz           +-- OUTN
                 |                       v              |                             |
           CTL1 [loop one: LVT split pair, 1:1 mirror OTA] <-- REF1 [replica pfet]    |
           CTL2 [loop two: LVT split pair, 1:1 mirror OTA] <-- taps of OUTP, OUTN ----+
                                          ^ REF2 (res_high_po divider)
 CTL1, REF1, CTL2 --[R_iso]--[transmission gates]-- ATB
 TEST1, TEST0 --[decode]--^
```

## Results

The table follows the table of electrical characteristics in the datasheet (doc/datasheet.rst) and is written with it by scripts/datasheet_table.py (`make datasheet`). Its figures come from `signoff run` of signoff/herdcm.toml, herdcm_core.toml, herdcm_macro.toml and test_mux.toml as they were run in the work tree on 2026-12-26 on the design of this commit (`make test`), at the five corners of the limits file, with every test code and input common mode that a row asks for. Minimum and maximum are taken over those runs, and typical is the tt value with code 00. The wide columns hold the own rows of the wide setting (WIDE high). herdcm_core and test_mux are simulated from the netlists that Magic extracts from their layouts (capacitance only), and the rows of herdcm_macro from the netlist of the whole drawn macro.

| parameter | condition | unit | min | typ | max | limit | wide min | wide typ | wide max | wide limit | netlist | run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Differential DC gain | open loop, gain-2 network as load | dB | 65.8 | 67.5 | 68.2 | at least 60 | 65.5 | 67.6 | 68.6 | at least 60 | extracted core and mux | herdcm |
| Unity-gain frequency | open loop, gain-2 network as load | MHz | 48.3 | 62 | 75.3 | at least 40 | 86 | 106.6 | 132.6 | at least 80 | extracted core and mux | herdcm |
| Unity-gain frequency under mismatch | ss_hot, 30 samples, mean and 3 sigma | MHz | 46.4 | 48.2 | 50 | at least 40 | 83.3 | 87.2 | 91 | at least 80 | extracted core and mux | herdcm |
| Model unity-gain frequency error | model against the transistors' open-loop AC | % | 1.22 | 1.47 | 1.65 | at most 10 | 0.591 | 1.81 | 4.38 | at most 10 | model and extracted core and mux | herdcm |
| Phase margin, gain-2 loop | every test code | deg | 60 | 63.9 | 66.8 | at least 50 |  |  |  |  | extracted core and mux | herdcm |
| Phase margin, gain-2 loop | input common mode VDD/2 +-100 mV | deg | 59.8 |  | 66.9 | at least 50 | 61.7 | 64.1 | 67.4 | at least 50 | extracted core and mux | herdcm |
| Phase margin, gain-2 loop, core alone | no test mux | deg | 60 | 63.9 | 66.8 | at least 50 |  |  |  |  | extracted core | herdcm_core |
| Phase margin, common-mode loop one | loop two closed, every test code | deg | 59 | 61.9 | 66.3 | at least 50 |  |  |  |  | extracted core and mux | herdcm |
| Phase margin, common-mode loop one | input common mode VDD/2 +-100 mV | deg | 58.7 |  | 66.5 | at least 50 | 49.9 | 59.6 | 62.8 | at least 50 | extracted core and mux | herdcm |
| Phase margin, common-mode loop two | loop one closed, every test code | deg | 79.4 | 84.9 | 92.5 | at least 50 |  |  |  |  | extracted core and mux | herdcm |
| Phase margin, common-mode loop two | input common mode VDD/2 +-100 mV | deg | 77.2 |  | 92.4 | at least 50 | 66.4 | 89.7 | 99.9 | at least 50 | extracted core and mux | herdcm |
| In-band phase margin, gain-2 loop | least wherever the loop gain exceeds 1, every code and input common mode | deg | 59.8 | 63.9 | 66.9 | at least 30 | 61.7 | 64.1 | 67.4 | at least 30 | extracted core and mux | herdcm |
| In-band phase margin, common-mode loop one | least wherever the loop gain exceeds 1, every code and input common mode | deg | 58.2 | 61.9 | 66.4 | at least 30 | 43.3 | 59.6 | 62.8 | at least 30 | extracted core and mux | herdcm |
| In-band phase margin, common-mode loop two | least wherever the loop gain exceeds 1, every code and input common mode | deg | 70.6 | 79.9 | 84.2 | at least 30 | 53.2 | 80.8 | 87.4 | at least 30 | extracted core and mux | herdcm |
| In-band phase margin, common-mode loop two, under mismatch | ss_cold, input common mode VDD/2 - 100 mV, 30 samples, least | deg | 68.8 |  | 72.5 | at least 30 |  |  |  |  | extracted core and mux | herdcm |
| Gain margin, gain-2 loop | every code and input common mode | dB | 16.9 | 17.6 | 18.6 | at least 10 | 12.9 | 13.7 | 16.2 | at least 10 | extracted core and mux | herdcm |
| Gain margin, common-mode loop one | every code and input common mode | dB | 29.1 | 33.7 | 36.8 | at least 10 | 31.2 | 34 | 41.7 | at least 10 | extracted core and mux | herdcm |
| Gain margin, common-mode loop two | every code and input common mode | dB | 35.3 | 38.6 | 41.8 | at least 10 | 33.8 | 37.9 | 41.5 | at least 10 | extracted core and mux | herdcm |
| Loop gain a decade above the crossover, gain-2 loop | every code and input common mode | dB | -34.7 | -32.9 | -31.1 | at most -10 | -36.2 | -36 | -33.2 | at most -10 | extracted core and mux | herdcm |
| Loop gain a decade above the crossover, common-mode loop one | every code and input common mode | dB | -49.5 | -42.1 | -33.4 | at most -10 | -40.2 | -39.9 | -34.8 | at most -10 | extracted core and mux | herdcm |
| Loop gain a decade above the crossover, common-mode loop two | every code and input common mode | dB | -15.5 | -15.1 | -13.5 | at most -10 | -16.6 | -16 | -12.3 | at most -10 | extracted core and mux | herdcm |
| Phase margin, gain-2 loop, integrator | 2 pF across each 40 kOhm, code 00 | deg | 66.6 | 70.7 | 74.1 | at least 50 | 51.5 | 59.2 | 70.4 | at least 50 | extracted core and mux | herdcm |
| In-band phase margin, gain-2 loop, integrator | 2 pF across each 40 kOhm, code 00 | deg | 66.6 | 70.7 | 74.1 | at least 30 | 51.5 | 59.2 | 70.4 | at least 30 | extracted core and mux | herdcm |
| Phase margin, common-mode loop one, integrator | 2 pF across each 40 kOhm, code 00 | deg | 57.4 | 60.3 | 62.4 | at least 50 | 49.7 | 57 | 58.7 | at least 50 | extracted core and mux | herdcm |
| In-band phase margin, common-mode loop one, integrator | 2 pF across each 40 kOhm, code 00 | deg | 57.4 | 60.3 | 62.4 | at least 30 | 49.7 | 57 | 58.6 | at least 30 | extracted core and mux | herdcm |
| Phase margin, common-mode loop two, integrator | 2 pF across each 40 kOhm, code 00 | deg | 77.4 | 84.5 | 90.6 | at least 50 | 68.6 | 87.6 | 97.6 | at least 50 | extracted core and mux | herdcm |
| In-band phase margin, common-mode loop two, integrator | 2 pF across each 40 kOhm, code 00 | deg | 74.1 | 80.9 | 84.4 | at least 30 | 60 | 77.5 | 84.6 | at least 30 | extracted core and mux | herdcm |
| Output common-mode error, abs(VOCM - VDD/2) | input common mode VDD/2 +-100 mV | mV | 1.89 | 2.25 | 2.92 | at most 20 | 1.9 | 2.26 | 2.94 | at most 20 | extracted core and mux | herdcm |
| Output common-mode error at full swing | outputs 0.6 V apart | mV | 1.8 | 2.15 | 2.82 | at most 20 | 1.81 | 2.17 | 2.84 | at most 20 | extracted core and mux | herdcm |
| Output common mode after a source common-mode step | 300 mV step either way, from 2 us after | mV | 1.91 | 2.27 | 2.94 | at most 20 | 1.92 | 2.27 | 2.95 | at most 20 | extracted core and mux | herdcm |
| Output common-mode error under mismatch | tt, 30 samples, mean and 3 sigma | mV | -7.4 | 2.52 | 12.4 | at least -20, at most 20 |  |  |  |  | extracted core and mux | herdcm |
| Output common-mode error at full swing under mismatch | tt, 30 samples, mean and 3 sigma | mV | -7.62 | 2.4 | 12.4 | at least -20, at most 20 |  |  |  |  | extracted core and mux | herdcm |
| Input-referred offset, sigma | tt, 50 samples, no trim | mV |  | 1.98 |  | at most 3 |  |  |  |  | extracted core and mux | herdcm |
| Input-referred noise density | 1 MHz, from .noise | nV/rtHz | 13.3 | 13.3 | 13.3 | at most 20 (stretch) | 11.9 | 11.9 | 11.9 | at most 20 | extracted core and mux | herdcm |
| HD3 | 1.2 Vpp differential output at 2 MHz, gain-2 loop | dBc | -96.4 | -87.8 | -82.8 | at most -60 (stretch) |  |  |  |  | model | herdcm |
| Supply power | idle, 20 uA bias | mW | 1.38 | 1.38 | 1.38 | at most 1.6 | 2.44 | 2.44 | 2.44 | at most 3.2 | extracted core and mux | herdcm |
| Supply power under mismatch | tt, 30 samples, mean and 3 sigma | mW | 1.29 | 1.37 | 1.46 | at most 1.6 |  |  |  |  | extracted core and mux | herdcm |
| Closed-loop gain error against 2 | 1.2 Vpp at 1 MHz, TEST stepping through every code | % | 0.105 | 0.105 | 0.105 | at most 1 |  |  |  |  | extracted core and mux | herdcm |
| Closed-loop gain error against 2 | differential step | % | 0.124 | 0.135 | 0.163 | at most 1 |  |  |  |  | extracted core and mux | herdcm |
| Output common-mode excursion at a code change | 1.2 Vpp at 1 MHz, first 5 us after each change | mV | 49.7 | 49.7 | 49.7 | at most 300 | 59.8 | 59.8 | 59.8 | at most 300 | extracted core and mux | herdcm |
| Output common mode after a code change | 1.2 Vpp at 1 MHz, from 10 us after each change | mV | 4.07 | 4.07 | 4.07 | at most 20 | 4.04 | 4.04 | 4.04 | at most 20 | extracted core and mux | herdcm |
| Output common mode after WIDE changes | 1.2 Vpp at 1 MHz, from 5 us after a change either way | mV | 4.06 | 4.06 | 4.06 | at most 20 |  |  |  |  | extracted core and mux | herdcm |
| Gain shift after WIDE changes | against the settled gain, 5 us after a change either way | % | 6.23e-08 | 6.23e-08 | 6.23e-08 | at most 0.1 |  |  |  |  | extracted core and mux | herdcm |
| Start-up time | outputs within 20 mV of VDD/2 after the supply ramp | us | 0.225 | 0.585 | 1.57 | at most 10 | 0.275 | 0.614 | 1.61 | at most 10 | extracted core and mux | herdcm |
| Test bus error, abs(ATB - node) | codes 01 to 11, 20 us into 20 pF | mV | 0.01 |  | 0.575 | at most 5 | 0.01 |  | 0.594 | at most 5 | extracted core and mux | herdcm |
| Output excursion while the bus settles | bus parked at either rail | mV | 1.88 | 2.23 | 254.0 | at most 300 | 1.9 | 2.26 | 250.9 | at most 300 | extracted core and mux | herdcm |
| Output recovery after a code change | bus parked at either rail | us | 0 | 0 | 4.73 | at most 10 | 0 | 0 | 4.74 | at most 10 | extracted core and mux | herdcm |
| Test bus drift with TEST at 00 | parked at either rail, 20 us into 20 pF | mV | 0.086 | 0.116 | 1.02 | at most 5 |  |  |  |  | extracted core and mux | herdcm |
| Test bus error, mux alone | each node through its resistance, 20 us into 20 pF | mV | 0.015 |  | 0.597 | at most 5 |  |  |  |  | extracted mux | test_mux |
| Test bus drift with TEST at 00, mux alone | parked at either rail, 20 us into 20 pF | mV | 0.086 | 0.116 | 1.02 | at most 5 |  |  |  |  | extracted mux | test_mux |
| Closed-loop gain error against 2, whole macro | 1.2 Vpp at 1 MHz, TEST stepping through every code | % | 0.0904 | 0.105 | 0.127 | at most 1 |  |  |  |  | extracted macro | herdcm_macro |
| Macro area | core, test mux, channel and ports | um2 | 44777.4 |  | 44777.4 | at most 45000 |  |  |  |  | drawn macro | herdcm_macro |
| Decode testbench failures | every code, both orders of each pair |  | 0 | 0 | 0 | at most 0 |  |  |  |  | RTL in Icarus | herdcm |
| Unknown decode outputs | TEST driven to 00 from unknown, then every code |  | 0 | 0 | 0 | at most 0 |  |  |  |  | RTL in Icarus | herdcm |
| Decode worst slack | slow and fast corners, 5 % derate, setup and hold | ns | 38.6 | 38.6 | 38.6 | at least 0 |  |  |  |  | sky130hd flow | herdcm |
| Decode routing, DRC and antenna violations | routed |  | 0 | 0 | 0 | at most 0 |  |  |  |  | sky130hd flow | herdcm |

Every row of the specification's table is met, and so is every own row of the project in both settings but two, among them the DC gain margin of 63 dB (65.8 dB at worst, ff_hot), the in-band phase margin, gain margin and roll-off of each of the three loops at every corner, test code and input common mode, and the power budget of 1.4 mW at tt. The wide setting meets its 80 MHz at every corner (86.0 MHz at worst, ff_hot) and at 3 sigma of 30 mismatch samples at ss_hot (83.3 MHz). The two rows missed are loop one's in the wide setting at ss_cold on the re-placed core: 49.9 deg with the input common mode at VDD/2 - 100 mV (pm_cm_first_wide) and 49.7 deg in the integrator network (pm_cm_first_integrator), each against at least 50 deg, so `signoff run signoff/herdcm.toml` ends SIGNOFF OPEN with both in signoff/pending. The design failures note Loop one's wide margin in the tightened core gives their three attempts. The crossing run (`make crossings`, on the core before it was re-placed) and the headroom tables of both settings (`make headroom`) are recorded in the design review.

## Test decode

The decode of the test mux is also written as synthesisable SystemVerilog (rtl/herdcm_decode.sv) for the digital flow. It is purely combinational and has the same function as the static CMOS decode in cells/test_mux.spice, with TEST1 as the high bit of the code.

| port | direction | function |
|---|---|---|
| test[1:0] | input | test code, test[1] is TEST1 and test[0] is TEST0 |
| on_ctl1 | output | CTL1 switch on, code 01 |
| on_ref1 | output | REF1 switch on, code 10 |
| on_ctl2 | output | CTL2 switch on, code 11 |

Code 00 turns every switch off. The enables are written as gate equations rather than a case statement, so an unknown code gives unknown enables in simulation instead of hiding behind the default branch.

The testbench (benches/herdcm_decode_tb.sv) compares the RTL with a reference model in Icarus. TEST is left unknown at time 0 and then driven to 00, after which the enables must be known and all off, and known at every code that follows (the reset test). The testbench then applies every ordered transition between two distinct codes and checks the enables before and after each one. It makes 29 checks, and any other count is a failure. scripts/decode_bench.py compiles and runs it and prints failures and unknown_outputs, the figures of the rows decode_bench and decode_reset.

flow/run.sh takes the decode through the stock ORFS flow for sky130hd on a 60 by 60 um die and runs the flow's KLayout DRC on the GDS. The flow repairs at a slow corner (ss, 100 C, 1.60 V) and a fast one (ff, -40 C, 1.95 V), and the SDC applies a 5% derate to both. A virtual clock at the tester's 10 MHz code rate, with 30 ns input and output delays, constrains the paths from TEST to the enables. flow/slack.tcl then times the final database with its extracted parasitics at both corners. scripts/flow_report.py reads the reports and prints slack_ns, the worst setup or hold slack, and violations, the sum of the routing, DRC and antenna violations. The flow's LVS target fails as installed on a pin-count mismatch in its CDL, so it is not run. The flow takes about a minute. Its figures are in the Results table above.

verilog/herdcm.v is the view of the whole macro that a digital top level instantiates, in the form of the kit's analog IP. The supplies are ports only under USE_POWER_PINS. The test decode is written with the same gate equations as the RTL, and an open WIDE reads as the specified setting. In Icarus (`__ICARUS__`) INP, INN, OUTP, OUTN and ATB are real ports. The outputs then sit at VDD/2 and carry twice the difference of INP and INN, which stand for the sources of the gain-2 network, clipped at the rails. ATB carries the selected node's level at tt (CTL1 0.605 V, or 0.559 V in the wide setting, REF1 0.948 V, CTL2 0.784 V) and reads 0.0 with the bus isolated. Every other tool, and Icarus for IBIAS and the supplies, sees plain wires. Its testbench (benches/herdcm_view_tb.sv) repeats the decode testbench's reset test and transitions on the view, checks the bus level of every code in both settings and with WIDE open, and checks the gain and both rails of the outputs. It makes 40 checks, and `make view_bench` (scripts/view_bench.py) runs it and fails on any failed check.

The planted fault decode_codes_swapped (tests/faults/decode_codes_swapped.patch) swaps codes 01 and 10 in the RTL, and decode_bench then counts 14 failures in the faults check of the same `signoff run signoff/herdcm.toml`. In that check the quarter-size Miller capacitor (tests/faults/miller_quarter.patch) brings pm_differential down to 22.9 deg and loop one's output taken from the wrong side of its mirror brings output_cm_error to 918 mV, both on the extracted core. The fault of the wide setting (tests/faults/wide_sink_switch_inverted.patch) drives the switch of the sinks' switched fingers by the complement of the setting, so the wide setting runs with the sinks undoubled and CTL2 rises into the dead zone of its transmission gate at ss_cold: test_bus_error_wide reads 15.7 mV with code 11 there.

## Layout

herdcm is one drawn macro of 254.1 by 176.2 um (44,777 um2), drawn in Magic from the kit's generated devices by the scripts in layout/. Every block script (ota, cmfb_first, cmfb_second, test_mux) holds only its placement, matching and wiring and draws through the procedures of layout/draw.tcl, which place generated devices, read their terminals and draw rectangles, vias and pins. layout/herdcm_core.tcl puts the OTA in a north row over a channel of metal3 tracks and both loops upside down in a south row under it, so that every block's pins face the channel, with loop one turned so that its CTL1 pin comes under the OTA's PGATE pin. The north row's pins drop to their tracks on metal2 and the south row's rise on metal4. The channel's west end carries the core's ports, and layout/herdcm.tcl places the test mux in a room at the south east corner, joins its node pins to the tracks of CTL1, REF1 and CTL2, and joins CTL1 to PGATE and CTL2 to NGATE on metal4 beside the OTA's gate stubs, as cells/herdcm.spice does. The core's ports are the macro's pins on the west edge and the mux's TEST1, TEST0 and ATB on the south edge.

| block | size (um) | floorplan |
|---|---|---|
| OTA | 238.7 by 60.8 | stage two in one row with the replica beside it and the Miller capacitors over it, the setting switches with the Miller switches and zero resistors in a row under it, and the nfet row (mirror group, tail, input pair and sinks) along the channel |
| loop one | 126.2 by 91.7 | the compensation capacitor as one 4 by 3 array of MIM units over the split pairs, mirrors and tails, XCMP, XCMN and the pins in a strip beside it |
| loop two | 79.9 by 86.3 | a band of tracks across the block, the capacitors over the transistor rows on either side of it, the divider and the tap string in a column beside the pins |
| test mux | 38.5 by 36.6 | the decode's two rows, three alike switches in one orientation (each pfet beside its nfet), the three isolation resistors as snakes |

The input pair is a two-row common-centroid array with dummies. The four pfets of the first stage's common-mode load share one row in one orientation, the cross-coupled pair interdigitated between the diodes. Loop one's split pairs are interdigitated with their partners, and loop two's form a cross quad over two rows with their source resistors beside it. The fingers that the wide setting switches in are drawn in the gencell of their fixed device, spread among the fixed fingers or alternating with them one by one, stage two keeping its two sides common-centroid in either setting. A MIM capacitor lies only over wiring on metal2 or below. `make layout` builds build/layout/herdcm.gds and its abstract build/layout/herdcm.lef, which Magic writes from the built layout, and neither is committed. `make layout_png` draws the picture below. The pins, with their layers and places read from the abstract, are in the datasheet (Layout).

![herdcm layout](doc/layout.png)

## Use

```
make          # installs the Python packages, builds the layout, runs the whole circuit at tt and writes build/function/function_tt.png
make test     # builds the layout, runs pytest on the measurement scripts, then signoff run on every configuration in signoff/
make decode_bench   # runs the decode testbench in Icarus
make decode_flow    # runs the decode through ORFS into build/decode_flow
make view_bench     # runs the testbench of the Verilog view in Icarus
make model_records  # the model bench at every corner in both bandwidth settings, HD3 over amplitude and frequency against transistor spectra, outside CI
make datasheet      # after make test and make: the datasheet's plots and table of characteristics from the last signoff runs, and doc/function_tt.png
```

The project needs `signoff`, the sign-off tool installed on the design machines, together with ngspice, Magic, netgen, KLayout and the SKY130 PDK under PDK_ROOT. The decode also needs Icarus Verilog, Yosys, OpenROAD and the ORFS flow under FLOW_HOME. The Python model of herdcm and its block benches are described in the Model document. The model bench (model in signoff/herdcm.toml) holds the row model_ugf, the model's unity-gain frequency within 10 % of the extracted transistors, and gives the stretch row hd3.

Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The picture below is the one that `make` draws, copied into doc/ by `make datasheet`. It shows the outputs, their common mode and ATB from 2 us before to 6 us after each change of the test code. The outputs follow twice the source through every change. The step to code 01 kicks the common mode furthest, 49.7 mV for about 0.2 us, against 28.3 mV with the mux simulated from its schematic, and its cause has not been traced. Code 11 moves it by about 30 mV for a few microseconds while the bus draws its charge from CTL2.

![outputs and test bus at tt around each code change](doc/function_tt.png)

## Files

| path | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file: ota, cmfb_first, cmfb_second, herdcm_core, test_mux and the top level herdcm |
| rtl/ | the SystemVerilog of the test decode |
| verilog/ | the behavioural Verilog view of the macro for a digital top level |
| benches/ | plain ngspice decks, one for each row, the gain-2 network they share, and the testbenches of the decode and of the Verilog view |
| flow/ | the ORFS configuration, SDC, timing script and run script of the decode |
| layout/ | the Magic scripts of the drawn blocks and of the macro, and the shared drawing procedures |
| scripts/ | phase margin, common-mode error and offset measurements, the crossing and headroom runs, the plots, the testbench runners of the decode and the Verilog view, and the flow report reader |
| model/ | the Python model of herdcm, its block benches (model/benches/) and the command bench that feeds it, and the HD3 records |
| tests/ | pytest cases for the scripts, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the locked limits, the configurations of the whole circuit (herdcm), of the drawn core (herdcm_core) and of the drawn macro (herdcm_macro), and the pending list |
| doc/ | the datasheet with its generated table of characteristics and plots, the model, the design review table and the design failures |

herdcm_core brings out the first-stage load gates (PGATE) and the output-sink gates (NGATE) beside CTL1 and CTL2. The top level joins each pair, and the loop_cm1 and loop_cm2 benches open that joint to inject, so the drawn and extracted core is measured as it is built.

# herdcm

herdcm is a fully differential two-stage OTA in SKY130 for the active-RC channel filters and ADC drivers of a low-IF receiver. It is specified in a gain-of-2 loop (20 kOhm input resistors, 40 kOhm feedback resistors, 1 pF on each output) from 1.62 to 1.98 V and -40 to 125 C, and it takes a 20 uA bias current from outside.

Two common-mode loops hold the two stages. Loop one senses the first-stage outputs with an nfet_01v8_lvt split pair and drives the first-stage pfet loads, so the first stage sits at the gate voltage that a diode-connected replica of the second stage needs for its current (REF1). Loop two senses the outputs through a compensated resistive tap string with a second split pair and drives the nfet sinks of the second stage, so the outputs sit at VDD/2 from a res_high_po divider. A transmission-gate mux with a static CMOS decode puts either loop's control node or loop one's reference on an analog test bus (ATB) for production test.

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

The figures below come from one `signoff run signoff/herdcm.toml` at the five corners of the limits file, with each test code where the row asks for it. herdcm_core is simulated from the netlist that Magic extracts from its layout (capacitance only), and test_mux from its SPICE netlist, so every figure is marked extracted (the core) or schematic (the mux and decode stay schematic in every run). signoff labels these rows "met on the schematic" because test_mux has no layout. The row core_pm_differential comes from `signoff run signoff/herdcm_core.toml`, which also runs DRC, LVS and extraction of the core.

| row | limit | worst | where | netlist |
|---|---|---|---|---|
| dc_gain | at least 60 dB | 61.6 dB | ff_hot | extracted core |
| dc_gain_margin (own row, pending) | at least 63 dB | 61.6 dB | ff_hot | extracted core |
| unity_gain_freq | at least 40 MHz | 43.0 MHz | ss_hot | extracted core |
| unity_gain_freq_mismatch (own row) | at least 40 MHz at 3 sigma | 41.7 MHz | ss_hot, 30 samples | extracted core |
| pm_differential | at least 50 deg | 53.9 deg | ff_cold, code 00 | extracted core |
| pm_cm_first | at least 50 deg | 58.7 deg | ff_cold, code 00 | extracted core |
| pm_cm_second | at least 50 deg | 89.4 deg | ss_cold, code 00 | extracted core |
| pm rows at VDD/2 +-100 mV input common mode (own rows) | at least 50 deg | 53.6, 58.7, 86.8 deg | ff_cold, ff_cold, ss_cold | extracted core |
| core_pm_differential | at least 50 deg | 53.9 deg | ff_cold | extracted core alone |
| output_cm_error | at most 20 mV | 1.49 mV | ss_hot, code 01 | extracted core |
| output_cm_swing (own row) | at most 20 mV | 1.63 mV | ff_hot, code 01 | extracted core |
| output_cm_mismatch (own row) | within +-20 mV at 3 sigma | 7.06 mV | tt, 30 samples | extracted core |
| output_cm_swing_mismatch (own row) | within +-20 mV at 3 sigma | 9.05 mV | tt, 30 samples | extracted core |
| offset_sigma | at most 3 mV | 2.03 mV | tt, 50 mismatch samples | extracted core |
| test_bus_error | at most 5 mV | 0.26 mV | ss_cold, code 11 | extracted core, schematic mux |
| test_bus_excursion (own row) | at most 300 mV | 108 mV | ff_hot, code 11 | extracted core, schematic mux |
| test_bus_recovery (own row) | at most 10 us | 1.94 us | ff_hot, code 11 | extracted core, schematic mux |
| power | at most 1.6 mW | 1.39 mW | tt | extracted core |
| power_mismatch (own row) | at most 1.6 mW at 3 sigma | 1.50 mW | tt, 30 samples | extracted core |
| function_typical | at most 1 % | 0.17 % | tt | extracted core, schematic mux |
| function_corners | at most 1 % | 0.26 % | ff_hot | extracted core |
| startup | at most 10 us | 1.56 us | ss_cold | extracted core |
| noise (stretch) | at most 20 nV/rtHz | 13.3 nV/rtHz | tt | extracted core |

The thinnest margin is the DC gain, which misses the design review's target of 63 dB (the project's own row dc_gain_margin, on the pending list) and reads 60.7 dB at the ff, 1.62 V, 125 C crossing. The crossing run (`make crossings`) and the headroom table (`make headroom`) are recorded in the design review.

The rows that are not met or not built yet, and the parts still to come, are listed with their reasons in signoff/pending. 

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

flow/run.sh takes the decode through the stock ORFS flow for sky130hd on a 60 by 60 um die and runs the flow's KLayout DRC on the GDS. The flow repairs at a slow corner (ss, 100 C, 1.60 V) and a fast one (ff, -40 C, 1.95 V), and the SDC applies a 5% derate to both. A virtual clock at the tester's 10 MHz code rate, with 30 ns input and output delays, constrains the paths from TEST to the enables. flow/slack.tcl then times the final database with its extracted parasitics at both corners. scripts/flow_report.py reads the reports and prints slack_ns, the worst setup or hold slack, and violations, the sum of the routing, DRC and antenna violations. The flow's LVS target fails as installed on a pin-count mismatch in its CDL, so it is not run. The flow takes about a minute. The values below come from `signoff sim signoff/herdcm.toml` with the benches decode_bench and decode_flow.

| row | limit | value | where |
|---|---|---|---|
| decode_bench | no failure | 0 of 29 checks | Icarus |
| decode_reset | no unknown output | 0 | Icarus |
| flow_slack | at least 0 ns | 38.55 ns | slow corner, setup |
| flow_violations | none | 0 | routed decode |

The planted fault decode_codes_swapped (tests/faults/decode_codes_swapped.patch) swaps codes 01 and 10 in the RTL, and decode_bench then counts 14 failures.

## Layout

herdcm_core (the OTA with both error amplifiers, their compensation, the replica and the divider) is drawn in Magic from the kit's generated devices by the scripts in layout/: one for each block and layout/herdcm_core.tcl, which places the three blocks and joins their south-edge pins by metal3 tracks under them. The input pair is a two-row common-centroid array with dummies, each split pair is interdigitated with its partner, and the replica sits beside the stage-two pfets. `make layout` builds build/layout/herdcm_core.gds, which is not committed, and `make layout_png` draws the picture below from it. The core is 497 by 163 um.

![herdcm_core layout](doc/layout.png)

## Use

```
make          # installs the Python packages, builds the layout, runs the whole circuit at tt and writes doc/function_tt.png
make test     # builds the layout, runs pytest on the measurement scripts, then signoff run on every configuration in signoff/
make decode_bench   # runs the decode testbench in Icarus
make decode_flow    # runs the decode through ORFS into build/decode_flow
make model_records   # the model bench at every corner, HD3 over amplitude and frequency against transistor spectra, outside CI
```

The project needs `signoff`, the sign-off tool installed on the design machines, together with ngspice, Magic, netgen, KLayout and the SKY130 PDK under PDK_ROOT. The decode also needs Icarus Verilog, Yosys, OpenROAD and the ORFS flow under FLOW_HOME. The Python model of herdcm and its block benches are described in the Model document. The model bench (model in signoff/herdcm.toml) holds the row model_ugf, the model's unity-gain frequency within 10 % of the extracted transistors, and gives the stretch row hd3.

Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

![outputs and test bus at tt](doc/function_tt.png)

## Files

| path | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file: ota, cmfb_first, cmfb_second, herdcm_core, test_mux and the top level herdcm |
| rtl/ | the SystemVerilog of the test decode |
| benches/ | plain ngspice decks, one for each row, the gain-2 network they share, and the testbench of the decode |
| flow/ | the ORFS configuration, SDC, timing script and run script of the decode |
| layout/ | the Magic scripts of the drawn core |
| scripts/ | phase margin, common-mode error and offset measurements, the crossing and headroom runs, the plots, and the decode's testbench and flow report readers |
| model/ | the Python model of herdcm, its block benches (model/benches/) and the command bench that feeds it, and the HD3 records |
| tests/ | pytest cases for the scripts, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the locked limits, the configurations of the whole circuit (herdcm) and of the drawn core (herdcm_core), and the pending list |
| doc/ | design review table, design failures, the model, plots and the model's generated tables |

herdcm_core brings out the first-stage load gates (PGATE) and the output-sink gates (NGATE) beside CTL1 and CTL2. The top level joins each pair, and the loop_cm1 and loop_cm2 benches open that joint to inject, so the drawn and extracted core is measured as it is built.

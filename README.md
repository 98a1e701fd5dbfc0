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
           CTL1 [loop one: LVT split pair, 1:4 mirror OTA] <-- REF1 [replica pfet]    |
           CTL2 [loop two: LVT split pair, 1:12 mirror OTA] <-- taps of OUTP, OUTN ---+
                                          ^ REF2 (res_high_po divider)
 CTL1, REF1, CTL2 --[R_iso]--[transmission gates]-- ATB
 TEST1, TEST0 --[decode]--^
```

## Results

Every figure below comes from `signoff run signoff/herdcm.toml` on the schematic netlists (estimated wire loads, no layout yet) at the five corners of the limits file, with each test code where the row asks for it.

| row | limit | worst | where |
|---|---|---|---|
| dc_gain | at least 60 dB | 61.6 dB | ff_hot |
| unity_gain_freq | at least 40 MHz | 44.4 MHz | ss_hot |
| pm_differential | at least 50 deg | 65.0 deg | ff_cold, code 00 |
| pm_cm_first | at least 50 deg | 55.4 deg | ff_cold, code 00 |
| pm_cm_second | at least 50 deg | 91.7 deg | ff_cold, code 00 |
| output_cm_error | at most 20 mV | 2.34 mV | ff_hot, code 01 |
| output_cm_swing (own row) | at most 20 mV | 2.66 mV | ff_hot, code 01 |
| offset_sigma | at most 3 mV | 2.50 mV | tt, 50 mismatch samples |
| test_bus_error | at most 5 mV | 0.87 mV | ss_cold, code 11 |
| power | at most 1.6 mW | 1.24 mW | tt |
| function_typical | at most 1 % | 0.22 % | tt |
| function_corners | at most 1 % | 0.27 % | ff_hot |
| startup | at most 10 us | 5.3 us | ss_cold |
| noise (stretch) | at most 20 nV/rtHz | 13.3 nV/rtHz | tt |

The thinnest margins are the DC gain at ff_hot (1.6 dB) and the unity-gain frequency at ss_hot (4.4 MHz), both before extraction.

The rows that are not met or not built yet, and the parts still to come, are listed with their reasons in signoff/pending. The model, the decode RTL with its flow, the drawn core and the datasheet are among them.

## Use

```
make          # installs the Python packages, runs the whole circuit at tt and writes doc/function_tt.png
make test     # pytest on the measurement scripts, then signoff run on every configuration in signoff/
```

The project needs `signoff`, the sign-off tool installed on the design machines, together with ngspice and the SKY130 PDK under PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

![outputs and test bus at tt](doc/function_tt.png)

## Files

| path | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file: ota, cmfb_first, cmfb_second, herdcm_core, test_mux and the top level herdcm |
| benches/ | plain ngspice decks, one for each row, and the gain-2 network they share |
| scripts/ | phase margin, common-mode error and offset measurements, and the plot of the main job |
| tests/ | pytest cases for the scripts, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review table, design failures, plots |

herdcm_core brings out the first-stage load gates (PGATE) and the output-sink gates (NGATE) beside CTL1 and CTL2. The top level joins each pair, and the loop_cm1 and loop_cm2 benches open that joint to inject, so the same core can be measured once it is drawn and extracted.

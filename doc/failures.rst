Design failures
===============

Each note gives what failed, its cause and the fix. The runs named are ngspice runs of the project's benches, most of them through ``signoff sim`` or ``signoff run``.

Bias diode model bin
--------------------
The first netlist stopped in ngspice with "Dsub is negative" in BSIM4 parameter checking. An nfet_01v8 of W = 4 um, L = 1 um in two fingers of 2 um falls in a model bin with a negative Dsub, while one finger of 4 um and other finger widths load. The bias diode is now 16 um in two fingers of 8 um.

Stage-two output resistance at L = 0.15 um
------------------------------------------
With the planned 400/0.15 um second stage the tt operating point showed 361 uA a side instead of 220 uA and 1.71 mW, and gds of 0.68 mS, so stage two gave only 17 dB. Drain-induced barrier lowering at 0.15 um both lowers the output resistance and makes the stage carry more than the replica sets, because the replica sits at VSD = VSG and stage two at VDD/2. Stage two and the replica are now at L = 0.25 um and 0.28 uA/um, which gives about 28 dB and keeps VSG at 1.03 V at ss_cold.

Common-mode oscillation of the first cut
----------------------------------------
The first full netlist held its operating point but its idle transient left it within 2 us and swung the outputs rail to rail at about 1.3 MHz. Both common-mode loops crossed near 15 MHz with negative margin. Loop one now has a series RC from CTL1 to VDD and a 1:4 mirror, and loop two a 1:12 mirror with 1 pF Miller capacitors from CTL2 to each output. A parameter sweep over these elements at tt and ss_cold chose the values.

Latched state with a fixed sink
-------------------------------
While the sink was split into a part on IBIAS and a part on CTL2, ngspice found a second DC solution in several runs. The fixed part pulls the outputs to VSS, the gain-2 network then takes the input common mode to about 0.6 V, the input pair starves, the first-stage outputs rise to VDD and stage two turns off, so the state holds itself. The whole sink now hangs on CTL2, which loop two turns off when the outputs are low.

Positive common-mode path through the feedback network
------------------------------------------------------
With either loop opened, the output common mode reaches the input common mode through the gain-2 network (one third), changes the stage-one tail current through the tail's output conductance, and comes back through stage two in phase. This path had a gain of 40 dB at ss_cold, where the tail sat at 0.16 V near the edge of saturation, so the loop_cm benches saw an unstable opened circuit. The NMOS current sources now run at 1.25 uA/um for a lower saturation voltage, and loop two keeps about 58 dB of DC gain so that it outweighs the path. A tail of L = 4 um was tried and measured about the same output conductance per unit current at 0.2 V (0.30 against 0.33 per volt), so the length stayed at 1 um.

Loop two at full swing
----------------------
output_cm_swing read 25.7 mV at tt with the split pair on the outputs themselves, which confirmed the second review's case. Source degeneration of 100 kOhm first fixed the swing (1.5 mV) but cut loop two's DC gain to 40 dB, below the positive path above at ss_cold. The compensated tap string keeps the full gain, and the signoff run of the schematic gives at most 2.66 mV.

Loop one with code 11 at the ss corners
---------------------------------------
With code 11 the 20 pF bus on CTL2 lowers loop two's gain between 10 and 100 kHz by about 13 dB. At ss_hot and ss_cold the circuit with CTL1 opened then had an unstable pole pair near 50 kHz, so loop_cm1 had no margin to read, although the closed circuit settled (test_bus recovery 10 us). A res_high_po load from each first-stage output to REF1 lowers the first-stage common-mode gain and with it the positive path. At 1 MOhm it cleared ss_hot (62.5 deg) but not ss_cold, and at 600 kOhm the signoff run reads 62.7 deg at ss_hot and 59.8 deg at ss_cold. The load costs 1.4 dB of differential gain, and ff_hot now has 61.6 dB.

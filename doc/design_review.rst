Design review
=============

The plan was reviewed before any design work by reviewers who received only the requirements and the plan. A second review of the plan followed later. Each finding below has its failing case, its severity, the fix taken or the reason for none, and the run or bench that covers it. DR1 to DR8 come from the first review and R2-1 from the second.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR1
     - ss, 1.62 V, -40 C: a pfet_01v8 at L = 1 um needs about 1.28 V of VSG, so the first-stage common mode falls near 0.34 V and loop one's LVT split pair is off.
     - serious
     - Stage two and the replica run short and wide in weak inversion (800/0.25 um at 220 uA, replica 220/0.25 um at 60 uA). L = 0.15 um was tried first and gave only 2.3 kOhm of output resistance (see the design failures), so 0.25 um is used. Both error amplifiers are mirror OTAs whose diodes share the stage-two length and density, so each split pair keeps a VDS near its own VGS.
     - output_cm prints the least tail and pair VDS at every corner; pm_cm_first, output_cm_error and startup at ss_cold and ff_hot.
   * - DR2
     - With CTL2 as an nfet diode loop two has a DC gain of 1.3 to 10, which misses 20 mV by two to five times against the replica's drain-voltage error.
     - serious
     - Loop two is a mirror OTA with a high-impedance CTL2 and a loop gain of about 58 dB.
     - output_cm_error and pm_cm_second at every corner and code.
   * - DR3
     - tt, loop two closed: CTL1 and the first-stage common mode are both integrators, with 4 to 46 degrees of margin.
     - serious
     - A 27 kOhm and 10 pF series network from CTL1 to VDD makes CTL1 resistive at the crossover, the mirror outputs are scaled 1:4 to set the crossover near 10 MHz, and 0.1 pF across each load holds the margin over corners. A 600 kOhm load from each first-stage output to REF1 halves the first-stage common-mode gain, which otherwise closes a positive loop through the gain-2 network (see the design failures).
     - pm_cm_first at every corner and code (at least 55.4 deg).
   * - DR4
     - ss_hot: gm1/(2 pi Cc) falls to 44 MHz and the unity-gain frequency to 39.7 MHz once p2 is counted.
     - serious
     - Cc is 1.0 pF, so the schematic keeps 44.5 MHz at ss_hot.
     - unity_gain_freq at ss_hot, pm_differential at ff_cold.
   * - DR5
     - tt, code 10 from a bus at 0 V: the bus draws 8.4 uA from a 10 uA replica and the outputs leave VDD/2 for about 8 us.
     - serious
     - The replica runs at 60 uA. The test_bus bench runs each code from each rail and prints when both outputs are back within 20 mV of VDD/2, and the function bench takes its gain after each code has settled.
     - test_bus_error at every corner and code (recovery at most 11.7 us), function_typical.
   * - DR6
     - ff_cold: an input gate of 16 to 20 um2 carries 88 to 110 fF, more than the 80 fF in the phase budget.
     - moderate
     - The budget carries 125 fF a gate, and the schematic adds an estimated 15 fF of wiring to each input.
     - pm_differential at ff_cold, to be repeated on the extracted core.
   * - DR7
     - An inductor in series with each feedback resistor leaves the outputs without their 60 kOhm load, so the gain reads about 2 dB high.
     - moderate
     - open_loop and noise open the loop between each Rin/Rf junction and its gate, with a large inductor to the gate and a large capacitor to the AC source.
     - open_loop and noise. The step bench's gain error agrees with 1/(1 + A beta) from dc_gain in the same run (0.27 % against 0.25 % at ff_hot, 0.16 % against 0.15 % at ss_cold).
   * - DR8
     - ff, 1.98 V, 125 C: the replica's VSG sits near VDD/2, the far end of its drain-voltage error, and no corner sampled it.
     - moderate
     - ff_hot is a locked corner.
     - every row at ff_hot.
   * - R2-1
     - ss_cold with the outputs held 1.2 V apart: each split pair of loop two steers fully, their sum no longer follows the common mode, and the common mode can move by about 100 mV.
     - serious
     - The case held on the first cut (25.7 mV at tt). Loop two now senses taps of a 270k, 108k, 270k res_high_po string between OUTP and OUTN, which pass the whole common mode and a sixth of the signal. Capacitors of 0.5, 1.25 and 0.5 pF across the string keep the taps free of a pole inside loop two.
     - output_cm_swing, a row of the project's own configuration, at every corner and code (at most 2.66 mV in the signoff run of the schematic).

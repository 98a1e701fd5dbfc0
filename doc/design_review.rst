Design review
=============

The plan was reviewed before any design work by reviewers who received only the requirements and the plan. Three later reviews worked cases through the landed circuit. Each finding below has its failing case, its severity, the fix taken or the reason for none, and the run or bench that covers it. DR1 to DR8 come from the first review, R2-1 from the second, R3-1 to R3-8 from the third and R4-1 to R4-7 from the fourth, which read the loop gains over their whole band. W-1 to W-11 come from the reviews of the plan for the second bandwidth setting and from a feasibility run of that plan on schematic copies, and R5-1 to R5-4 from a review of the landed margin work. Figures named "the signoff run" come from ``signoff run signoff/herdcm.toml`` as it stood when the entry was written, with herdcm_core extracted from its layout of that time and test_mux simulated from its netlist, unless the entry says otherwise. The drawn macro, with every block re-placed and the mux drawn, was signed off afterwards, and its figures are in the datasheet.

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
     - ``make headroom`` prints VDS - VDSAT of every current source at every corner and crossing (R3-4); pm_cm_first, output_cm_error and startup at ss_cold and ff_hot.
   * - DR2
     - With CTL2 as an nfet diode loop two has a DC gain of 1.3 to 10, which misses 20 mV by two to five times against the replica's drain-voltage error.
     - serious
     - Loop two is a mirror OTA with a high-impedance CTL2 and a loop gain of about 58 dB.
     - output_cm_error and pm_cm_second at every corner and code.
   * - DR3
     - tt, loop two closed: CTL1 and the first-stage common mode are both integrators, with 4 to 46 degrees of margin.
     - serious
     - A series network from CTL1 to VDD (now 4.2 kOhm and 20 pF) makes CTL1 resistive at the crossover, and 0.1 pF across each load holds the margin over corners. A 630 kOhm load from each first-stage output to REF1 lowered the first-stage common-mode gain, which otherwise closes a positive loop through the gain-2 network (see the design failures). The degenerated common-mode load of R4-2 now takes its place.
     - pm_cm_first at every corner and code (at least 57.9 deg in the signoff run).
   * - DR4
     - ss_hot: gm1/(2 pi Cc) falls to 44 MHz and the unity-gain frequency to 39.7 MHz once p2 is counted.
     - serious
     - Cc was 1.0 pF on the schematic. The extracted core gave 38.8 MHz at ss_hot with it, so Cc is now 0.82 pF.
     - unity_gain_freq at ss_hot (46.2 MHz in the signoff run), unity_gain_freq_mismatch, pm_differential at ff_cold (61.4 deg).
   * - DR5
     - tt, code 10 from a bus at 0 V: the bus draws 8.4 uA from a 10 uA replica and the outputs leave VDD/2 for about 8 us.
     - serious
     - The replica runs at 60 uA. The test_bus bench runs each code from each rail and prints when both outputs are back within 20 mV of VDD/2, and the function bench takes its gain after each code has settled.
     - test_bus_error at every corner and code, test_bus_recovery and test_bus_excursion (R3-6), function_typical.
   * - DR6
     - ff_cold: an input gate of 16 to 20 um2 carries 88 to 110 fF, more than the 80 fF in the phase budget.
     - moderate
     - The budget carries 125 fF a gate. The estimated wire loads were dropped once the core was drawn.
     - pm_differential at ff_cold on the extracted core (61.4 deg), core_pm_differential in the core's own configuration.
   * - DR7
     - An inductor in series with each feedback resistor leaves the outputs without their 60 kOhm load, so the gain reads about 2 dB high.
     - moderate
     - open_loop and noise open the loop between each Rin/Rf junction and its gate, with a large inductor to the gate and a large capacitor to the AC source.
     - open_loop and noise. The step bench's gain error agrees with 1/(1 + A beta) from dc_gain in the same run (0.16 % against 0.15 % at ff_hot, 0.12 % against 0.12 % at ss_cold).
   * - DR8
     - ff, 1.98 V, 125 C: the replica's VSG sits near VDD/2, the far end of its drain-voltage error, and no corner sampled it.
     - moderate
     - ff_hot is a locked corner.
     - every row at ff_hot.
   * - R2-1
     - ss_cold with the outputs held 0.6 V apart (the peak of 1.2 Vpp differential): each split pair of loop two steers fully, their sum no longer follows the common mode, and the common mode can move by about 100 mV.
     - serious
     - The case held on the first cut (25.7 mV at tt). Loop two now senses taps of a 270k, 108k, 270k res_high_po string between OUTP and OUTN, which pass the whole common mode and a sixth of the signal. Capacitors of 0.5, 1.25 and 0.5 pF across the string keep the taps free of a pole inside loop two.
     - output_cm_swing, a row of the project's own configuration, at every corner and code (at most 2.81 mV in the signoff run).
   * - R3-1
     - output_cm at tt, 30 fixed-seed mismatch samples, code 00: the worst \|VOCM - VDD/2\| spread from 0.05 to 20.9 mV, and to 27.3 mV with the outputs at the swing peak. The scaled output mirrors of both error amplifiers (3/0.25 and 0.5/1 um in loop two) and the 0.35 um divider resistors set it.
     - serious
     - Both error amplifiers now have 1:1 output mirrors of equal devices (loop two 72/0.5 um pfets and 16/2 um nfets, loop one 36/0.25 um and 8/2 um), split pairs of 64 um2 a device, and the REF2 divider is 1.41 um wide.
     - output_cm_mismatch and output_cm_swing_mismatch, own rows of 30 samples at tt held within plus or minus 20 mV at 3 sigma (12.9 and 12.6 mV in the signoff run).
   * - R3-2
     - open_loop in a crossing (ff, 1.62 V, 125 C, res and cap low) reads 60.70 dB, 61.57 dB at ff_hot. The 630 kOhm loads cost 1.4 dB.
     - serious
     - Not met within the topology: every variant that removed the loads left loop one's opened circuit with an unstable pole at the cold corners (see the design failures, where the attempts are listed). Met by the change of the first-stage load in R4-2. The differential gain is set by the input pair's output conductance (4.1 uS of 7.3 uS at the first-stage output, ff_hot) and by stage two's pfets at L = 0.25 um (118 uS of 148 uS at the output).
     - dc_gain_margin, an own row at 63 dB (65.8 dB at ff_hot in the signoff run, 64.8 dB at ff_hot_low in the crossing run).
   * - R3-3
     - loop_cm1 reads 52.2 deg at ff, 1.98 V, -40 C with res and cap high, and the phase falls to about -165 deg near 100 kHz while the loop gain is still 55 dB (ss_cold, code 11).
     - serious
     - Loop one's tails are 20 uA, its mirror is 1:1 and its series network is 4.2 kOhm and 20 pF, so the phase stays near -120 deg between the poles and the crossover. The opened circuit no longer has an unstable pole at any code.
     - pm_cm_first and pm_cm_first_cm_range at every corner and code (at least 57.5 deg in the signoff run, 50.9 deg in the crossing run), test_bus_recovery and startup. Waveforms of the test_bus and startup benches at ss_cold on the extracted core were read outside CI: with code 11 the output common mode returns from its 51 mV peak with no overshoot beyond 2 mV from either rail. With code 01 from the VDD rail it peaks at 69 mV, undershoots once by 20 mV 80 ns later and then settles with no further crossing. At start-up the outputs stay near VDD until 3.0 us, fall once to 0.60 V below VDD/2 at 3.16 us and are within 20 mV from 3.66 us, with no second crossing. The start-up undershoot is large and is left as it is, since the startup row holds with 1.56 us.
   * - R3-4
     - output_cm at ss_cold printed a stage-one tail VDS of 96 mV and a loop-one tail VDS of 68 mV, below its VDSAT of 82 mV.
     - serious
     - Every NMOS current source now runs at 0.31 uA/um, four times wider than before, which brings VDSAT at ss_cold from 83 to 52 mV, and loop one's split pair is 64/1 um a device.
     - ``make headroom``, a schematic bench at every corner and crossing with the input common mode at VDD/2 and 100 mV either side. Its table is in the headroom section below.
   * - R3-5
     - power at tt over 20 mismatch samples spread from 1.05 to 1.56 mW (sigma 0.12 mW), and the unity-gain frequency at ss_hot from 42.3 to 47.5 MHz.
     - moderate
     - The larger mirrors of R3-1 lower loop one's input offset, which sets the stage-two current in weak inversion. The power sigma is now 0.04 mW.
     - power_mismatch at tt (1.51 mW at 3 sigma in the signoff run) and unity_gain_freq_mismatch at ss_hot (44.4 MHz at 3 sigma), own rows of 30 samples.
   * - R3-6
     - test_bus at ss_cold, code 11, bus parked at 0 V: the output common mode rose from 0.81 to 1.617 V and came back after 7.5 us, because loop two's 1:12 mirror delivered at most 1.7 uA against the 5 to 7 uA the bus draws.
     - serious
     - Both mirrors are 1:1, so CTL2 can deliver 20 uA and CTL1 40 uA, above the 13 uA that a bus parked at a rail draws at ff. The test_bus bench prints the peak excursion and the recovery of each code from each rail.
     - test_bus_excursion (at most 300 mV) and test_bus_recovery (at most 10 us), own rows at every corner and code (246 mV at ff_hot and 4.75 us at ss_hot, code 11, in the signoff run, 107 mV and 1.98 us before loop two was degenerated).
   * - R3-7
     - loop_cm1 at ss_cold with the input common mode at VDD/2 - 100 mV: 54.8 deg with code 00, and an unstable opened circuit with code 11.
     - serious
     - The repairs of R3-3 and R3-4.
     - pm_differential_cm_range, pm_cm_first_cm_range and pm_cm_second_cm_range, own rows with cm_shift at -0.1 and 0.1 V beside the codes (at least 61.2, 57.5 and 76.3 deg in the signoff run).
   * - R3-8
     - XCC was netlisted as one 70.5 um square MIM, which the generator clamps to 30 um, and XRLP/XRLN were commented as 600 kOhm.
     - moderate
     - Every capacitor above 30 um a side is a set of units (XCC1 to XCC12 at 28.7 um). Each resistor's value in the comments was read from an ngspice operating point at tt (XRLP 629 kOhm, XRC 4.2 kOhm, XRD1 39 kOhm).
     - LVS of the drawn core compares every MIM unit's size.
   * - R4-1
     - loop_cm2 at ss, 1.62 V, -40 C with res and cap low, input common mode VDD/2 - 100 mV, code 00: the phase of T reached -186.7 deg at 2.82 MHz with 34.3 dB of loop gain and was back at -96.7 deg by 20 MHz, while the row read 88.5 deg at the crossover. At ss_cold 4 of 12 mismatch samples passed -180 deg. Over the signoff run the least in-band margins were 56.0, 21.5 and 1.0 deg for the differential loop and loops one and two.
     - serious
     - With the loop opened at the sinks' gate, CTL2 follows the outputs through the split pairs as well as through the Miller capacitors, so the capacitors show the pairs' transconductance at the outputs as a negative conductance (about 0.38 mS against 0.09 mS of output common-mode conductance at ss_cold), which put a resonance near 0.5 MHz inside loop two. Each split-pair device of loop two now has 21 kOhm in its source (gm near 35 uS), each Miller capacitor 5 kOhm in series, and loop two's mirror is 144/1 and 32/4 um so that its DC gain stays near 60 dB (design failures, Loop two conditionally stable through its Miller capacitors). The loop script prints inband_pm_deg, gain_margin_db and rolloff_db, with pytest cases on synthetic loops.
     - pm_differential_inband, pm_cm_first_inband and pm_cm_second_inband, own rows of at least 30 deg at every corner, code and input common mode (at least 61.2, 57.5 and 70.1 deg in the signoff run), gain_margin_* (at least 10 dB, 17.0 dB worst) and pm_cm_second_inband_mismatch, 30 samples at ss_cold with the input common mode at VDD/2 - 100 mV, every sample held (67.8 deg worst).
   * - R4-2
     - open_loop at ff, 1.62 V, 125 C with res and cap low read 60.73 dB (60.61 dB over 30 mismatch samples), and 61.6 dB at ff_hot. Five attempts within the topology each broke a locked row.
     - serious
     - The first stage's 630 kOhm common-mode loads are replaced by a diode-connected and a cross-coupled pfet on each output, each with 27 kOhm in its source. They load the common mode with about 28 uS and the difference with -1.0 uS, so the first-stage conductance at ff_hot falls from 7.3 to 4.5 uS (model bench of the signoff run) while the common mode is loaded far more than before (design failures, First-stage common-mode load). The power at tt stays at 1.38 mW.
     - dc_gain_margin, an own row at 63 dB (65.8 dB at ff_hot in the signoff run), the crossing run below, and power_budget, an own row of at most 1.4 mW at tt.
   * - R4-3
     - loop_cm1 at ss_cold, code 11, input common mode VDD/2 - 100 mV: the phase fell to -158.5 deg at 316 kHz with 56 dB of loop gain (21.5 deg in band).
     - moderate
     - Stage two's Miller capacitors carry the output common mode back to the first stage, and loop two's closed-loop output impedance rises with frequency below its crossover, so the first-stage outputs saw a negative conductance that grows with frequency. The 630 kOhm loads damped it with 1.6 uS, and the new common-mode load with about 28 uS (design failures, Loop one's resonance near 150 kHz).
     - pm_cm_first_inband (57.5 deg worst in the signoff run).
   * - R4-4
     - loop_cm2 at tt and at ss_cold_rclow: above the 20 MHz crossover \|T\| stayed between -1 and -6 dB up to 300 MHz.
     - moderate
     - The 5 kOhm in series with each of loop two's Miller capacitors takes the capacitors' path out of the loop gain above the crossover.
     - rolloff_differential, rolloff_cm_first and rolloff_cm_second, own rows of at most -10 dB at ten times the crossover (-31.4, -36.3 and -12.9 dB at worst in the signoff run).
   * - R4-5
     - No crossing run covered the skewed process corners. Runs of the landed design at sf and fs met every row they ran, with an in-band dip of loop two to -160.3 deg at sf cold.
     - moderate
     - ``make crossings`` adds sf and fs, each at 1.62 V with 125 C and with -40 C and nominal passives, beside its seven crossings.
     - The crossing run below, eleven crossings.
   * - R4-6
     - The headroom table gave the loop-one tails 14 mV of VDS - VDSAT at ss_cold, and no row held any headroom.
     - moderate
     - The headroom bench now covers every current source and pair of herdcm_core (twelve groups) and lists each group and corner below 50 mV. Three cases stay below it. The loop-one tails keep 14.5 mV at ss_cold and ss_cold_rclow and 30.9 mV at sf_cold, because REF1 is 0.60 V there and each doubling of the split pair's width buys only 19 mV while costing loop one its margin (47.9 deg at ff_cold_rchigh with 128/1 um pairs, design failures, Loop-one tail headroom). The stage-one tail keeps 49 mV at fs_cold. Every device stays above its VDSAT, and pm_cm_first, output_cm_error and startup hold at those corners.
     - ``make headroom``, table below.
   * - R4-7
     - The design failures gave the bias diode as 16 um in two fingers, where cells/ota.spice has W = 64, L = 1, nf = 8.
     - moderate
     - The note now gives both steps of its history.
     - The note Bias diode model bin.
   * - W-1
     - Wide setting, ss_hot: every current at 2.2 times reaches only 81.0 MHz on the extracted core, 1.3 % above the 80 MHz of its row.
     - serious
     - Current is only part of the bandwidth. Stage two doubles, the stage-one tail takes 1.46 times its current, and the Miller network moves its zero (W-11). The error amplifiers' tails stay fixed. The first drawing reached only 75.8 MHz at ss_hot through its wiring, which was then cut (design failures, Wide unity-gain frequency of the drawn core).
     - unity_gain_freq_wide at every corner and unity_gain_freq_wide_mismatch, 30 samples at ss_hot at 3 sigma (86.5 MHz worst, 82.8 MHz at 3 sigma in the signoff run).
   * - W-2
     - Wide setting, ss_hot: switches in the sources of weak-inversion fingers drop 7 to 8 mV, so the switched fingers run about 15 % short (hand estimate).
     - serious
     - Every switched finger is switched at its gate. A stage-two finger's gate joins the first-stage output through a transmission gate or sits at VDD, a sink, tail or replica finger's gate joins its shared gate or sits at its rail. No switch carries DC.
     - unity_gain_freq_wide; the wide table of ``make headroom``, where the switched fingers carry their share of the current in the wide setting and picoamperes in the specified one.
   * - W-3
     - Wide setting, ss_cold, code 11: sinks at 2.2 times their density raise CTL2 into the transmission gate's dead zone, 24.7 mV of test bus error.
     - serious
     - The sinks get switched fingers on CTL2, so CTL2 keeps its level. The planted fault wide_sink_switch_inverted drives those fingers' switches by the complement of the setting and fails test_bus_error_wide.
     - test_bus_error_wide at every corner and code (0.52 mV worst in the signoff run).
   * - W-4
     - Wide setting, ss_cold, VDD/2 - 100 mV: the stage-one tail keeps 16 mV of VDS - VDSAT at 2.2 times its density.
     - serious
     - The tail takes 1.46 times its current, and ``make headroom`` prints a table for each setting.
     - ``make headroom``: every group keeps at least 30 mV in the wide setting at ss_cold and its crossings (the stage-one tail 37 mV at ss_cold and 32 mV at fs_cold) except loop one's tails (W-9).
   * - W-5
     - CI time, DC gain, noise, an open WIDE pin, the planted fault and the criterion of a mode change.
     - moderate
     - The wide loop rows run at codes 00 and 11, and the long whole-circuit runs at tt. WIDE has a weak pull-down of two 0.42/6 um nfets in series. The fault patches netlist and layout. A mode change is held to 0.1 % of gain.
     - dc_gain_wide (65.5 dB worst), noise_wide (11.9 nV/rtHz), mode_change_cm and mode_change_gain (2.76 mV and 7e-05 %), and the fault wide_sink_switch_inverted in the fault check.
   * - W-6
     - Wide copy, ss_hot, VDD/2 - 100 mV: loop one 46.6 deg at 20.9 MHz while REF1 fell.
     - serious
     - REF1 is held (W-9). Loop one's series network is the same in both settings.
     - pm_cm_first_wide and its in-band, gain-margin and roll-off rows at every corner and input common mode (51.0 deg worst).
   * - W-7
     - Wide copy, ss_cold, VDD/2 - 100 mV, the pair at twice its density: the stage-one tail keeps 21.3 mV and both common-mode loops open with an unstable pole.
     - serious
     - The pair keeps its size and its current rises 1.46 times, which leaves the tail 37 mV at ss_cold.
     - pm_cm_first_wide and pm_cm_second_wide at ss_cold and VDD/2 - 100 mV (an unstable pole fails the row), and the wide headroom table.
   * - W-8
     - A doubled input pair takes the gain-2 loop to 41.9 deg at ff_cold through its gate against 13.3 kOhm.
     - serious
     - The pair keeps its gate area.
     - pm_differential_wide at ff_cold (65.0 deg worst).
   * - W-9
     - Wide copy, ss_cold: the doubled replica current through a fixed replica pfet lowers REF1 from 597 to 562 mV and puts loop one's tails in triode.
     - serious
     - Both halves of the replica get switched fingers, so REF1 holds. Loop one's tails keep 14.4 mV at ss_cold in the wide setting against 14.5 mV in the specified one, 0.2 mV short of the plan's aim, which stands in the pending list.
     - ``make headroom``, the wide output_cm and test_bus rows.
   * - W-10
     - Loop two's Miller branch costs about 5 % of the wide unity-gain frequency, and loop two kept 46.9 deg in band in the wide copy.
     - moderate
     - None beyond the rows.
     - pm_cm_second_inband_wide (53.4 deg worst).
   * - W-11
     - The revised plan's levers with today's zero resistor reach 72.5 to 74.9 MHz at ss_hot, and halving loop one's series resistor leaves loop two with an unstable pole at ss_cold.
     - serious
     - The Miller network switches from 0.84 pF with about 850 Ohm to 0.74 pF with about 2.5 kOhm, by a transmission gate across 1.41/5 um of the zero resistor and another to a 7 um square MIM section, both closed in the specified setting. Loop one's resistor is unchanged. A first network of 0.52 pF and 3.4 kOhm left 10.9 dB of gain margin at ss_cold and 49.7 deg in the integrator network (design failures, Gain margin of the first wide Miller network).
     - unity_gain_freq_wide, gain_margin_differential_wide (12.6 dB worst), pm_cm_second_wide at ss_cold and VDD/2 - 100 mV.
   * - R5-1
     - A 300 mV step of the source common mode opens both loops with an unstable pole at ss_cold and ss_hot, and kicks the output common mode by -44 mV.
     - moderate
     - The datasheet gives the input common-mode range over which the rows hold and a schematic sweep beyond it.
     - cm_step_settle, the output common mode within 20 mV of VDD/2 2 us after each 300 mV step, up and back and down and back, every corner, both settings (2.95 mV worst). The step down kicks the output common mode by 88 mV at ss_cold in the specified setting and 202 mV in the wide one, and it settles within the 2 us.
   * - R5-2
     - Integrator network (2 pF across each 40 kOhm), ff, 1.98 V, -40 C, passives high: loop one 49.0 deg at 25.3 MHz.
     - moderate
     - The loop benches take the feedback capacitance as a parameter, and the wide Miller network was chosen with the integrator in view (W-11).
     - pm_*_integrator and pm_*_inband_integrator in both settings at every corner (50.9 deg worst at the crossover); ``make crossings`` runs them too.
   * - R5-3
     - Changing the test code under a 1.2 Vpp signal dips the output common mode by 120 mV at ff_hot.
     - moderate
     - The function bench prints the peak excursion in the 5 us after each change and the error from 10 us on.
     - code_change_excursion and code_change_settle at tt in both settings (28.3 mV and 2.76 mV).
   * - R5-4
     - The headroom bench left out the common-mode load's pfets.
     - moderate
     - The bench has a group for them, and the switched fingers join their groups in the wide setting.
     - ``make headroom``.

Headroom
--------

VDS - VDSAT in mV from ``make headroom``, the least over the input common mode at VDD/2 and 100 mV either side, on the schematic, in each setting. Each column is the least device of its group, and the pfets are read as \|VDS\| - \|VDSAT\|. The mirror outputs are XMOS and XMNO on CTL1 and CTL2. The common-mode load is the diode-connected and cross-coupled pfets on the first-stage outputs. In the wide setting the switched fingers join their groups (the stage-one tail, stage two, the sinks and the replica source), while in the specified setting they carry no current and are left out.

Specified setting:

.. list-table::
   :header-rows: 1

   * - corner
     - stage-one tail
     - input pair
     - stage-one loads
     - common-mode load
     - stage-two pfets
     - sinks
     - loop-one tails
     - loop-one pair
     - loop-one outputs
     - loop-two tails
     - loop-two pair
     - loop-two outputs
     - replica source
   * - tt
     - 168
     - 493
     - 672
     - 754
     - 833
     - 716
     - 360
     - 422
     - 418
     - 244
     - 357
     - 682
     - 883
   * - ss_hot
     - 91
     - 513
     - 466
     - 557
     - 723
     - 571
     - 371
     - 356
     - 302
     - 175
     - 358
     - 648
     - 856
   * - ss_cold
     - 54
     - 288
     - 875
     - 941
     - 753
     - 665
     - 15
     - 458
     - 192
     - 113
     - 198
     - 737
     - 545
   * - ff_cold
     - 248
     - 520
     - 806
     - 883
     - 938
     - 844
     - 411
     - 477
     - 560
     - 322
     - 386
     - 705
     - 966
   * - ff_hot
     - 285
     - 747
     - 395
     - 495
     - 907
     - 748
     - 783
     - 358
     - 672
     - 390
     - 543
     - 621
     - 1280
   * - ff_hot_low
     - 130
     - 540
     - 404
     - 498
     - 725
     - 568
     - 465
     - 325
     - 325
     - 234
     - 345
     - 623
     - 922
   * - ff_cold_low
     - 92
     - 313
     - 815
     - 886
     - 756
     - 664
     - 101
     - 428
     - 213
     - 168
     - 186
     - 707
     - 609
   * - ss_cold_high
     - 209
     - 494
     - 869
     - 940
     - 934
     - 845
     - 319
     - 506
     - 537
     - 266
     - 398
     - 735
     - 903
   * - ss_hot_rclow
     - 91
     - 513
     - 467
     - 563
     - 724
     - 570
     - 371
     - 356
     - 304
     - 203
     - 358
     - 648
     - 856
   * - ss_cold_rclow
     - 54
     - 288
     - 876
     - 946
     - 754
     - 664
     - 15
     - 458
     - 194
     - 138
     - 198
     - 736
     - 545
   * - ff_hot_rchigh
     - 285
     - 747
     - 394
     - 489
     - 906
     - 749
     - 783
     - 358
     - 670
     - 359
     - 543
     - 621
     - 1280
   * - ff_cold_rchigh
     - 248
     - 519
     - 806
     - 879
     - 937
     - 845
     - 411
     - 477
     - 559
     - 294
     - 386
     - 706
     - 966
   * - sf_hot
     - 135
     - 441
     - 493
     - 587
     - 725
     - 573
     - 393
     - 306
     - 272
     - 228
     - 283
     - 603
     - 830
   * - sf_cold
     - 97
     - 213
     - 905
     - 975
     - 755
     - 666
     - 31
     - 408
     - 160
     - 162
     - 124
     - 691
     - 516
   * - fs_hot
     - 85
     - 608
     - 381
     - 470
     - 723
     - 568
     - 440
     - 374
     - 357
     - 180
     - 420
     - 666
     - 944
   * - fs_cold
     - 49
     - 383
     - 789
     - 855
     - 754
     - 663
     - 79
     - 477
     - 244
     - 116
     - 260
     - 738
     - 633

Below 50 mV are loop one's tails at ss_cold and ss_cold_rclow (14.5 mV) and at sf_cold (30.9 mV), and the stage-one tail at fs_cold (49.0 mV). No device has VDS at or below VDSAT. The reasons are in R4-6 above.

Wide setting:

.. list-table::
   :header-rows: 1

   * - corner
     - stage-one tail
     - input pair
     - stage-one loads
     - common-mode load
     - stage-two pfets
     - sinks
     - loop-one tails
     - loop-one pair
     - loop-one outputs
     - loop-two tails
     - loop-two pair
     - loop-two outputs
     - replica source
   * - tt
     - 146
     - 498
     - 636
     - 754
     - 833
     - 715
     - 359
     - 422
     - 370
     - 244
     - 357
     - 684
     - 883
   * - ss_hot
     - 66
     - 517
     - 425
     - 557
     - 723
     - 570
     - 370
     - 355
     - 245
     - 175
     - 358
     - 651
     - 856
   * - ss_cold
     - 37
     - 293
     - 844
     - 942
     - 753
     - 664
     - 14
     - 458
     - 152
     - 113
     - 198
     - 738
     - 545
   * - ff_cold
     - 229
     - 524
     - 776
     - 884
     - 938
     - 844
     - 410
     - 476
     - 520
     - 322
     - 386
     - 707
     - 966
   * - ff_hot
     - 260
     - 751
     - 354
     - 496
     - 907
     - 747
     - 782
     - 360
     - 615
     - 390
     - 543
     - 624
     - 1280
   * - ff_hot_low
     - 105
     - 544
     - 363
     - 499
     - 725
     - 566
     - 465
     - 324
     - 269
     - 234
     - 345
     - 626
     - 922
   * - ff_cold_low
     - 74
     - 318
     - 784
     - 887
     - 756
     - 663
     - 101
     - 427
     - 173
     - 168
     - 186
     - 709
     - 609
   * - ss_cold_high
     - 191
     - 499
     - 837
     - 940
     - 934
     - 844
     - 319
     - 506
     - 496
     - 266
     - 398
     - 736
     - 903
   * - ss_hot_rclow
     - 66
     - 518
     - 426
     - 563
     - 724
     - 569
     - 370
     - 355
     - 247
     - 203
     - 358
     - 650
     - 856
   * - ss_cold_rclow
     - 37
     - 293
     - 845
     - 946
     - 754
     - 664
     - 14
     - 458
     - 154
     - 138
     - 198
     - 738
     - 545
   * - ff_hot_rchigh
     - 260
     - 751
     - 353
     - 490
     - 906
     - 747
     - 782
     - 360
     - 613
     - 359
     - 543
     - 624
     - 1280
   * - ff_cold_rchigh
     - 229
     - 524
     - 775
     - 879
     - 937
     - 844
     - 410
     - 476
     - 519
     - 294
     - 386
     - 707
     - 966
   * - sf_hot
     - 110
     - 445
     - 451
     - 588
     - 725
     - 572
     - 392
     - 306
     - 215
     - 228
     - 283
     - 606
     - 830
   * - sf_cold
     - 79
     - 218
     - 874
     - 976
     - 755
     - 665
     - 31
     - 408
     - 120
     - 162
     - 124
     - 693
     - 516
   * - fs_hot
     - 61
     - 613
     - 340
     - 470
     - 723
     - 566
     - 440
     - 374
     - 301
     - 180
     - 420
     - 668
     - 944
   * - fs_cold
     - 32
     - 389
     - 759
     - 855
     - 754
     - 663
     - 79
     - 476
     - 204
     - 116
     - 260
     - 737
     - 633

In the wide setting every group keeps at least 30 mV at ss_cold and its crossings but loop one's tails, which keep 14.3 mV at ss_cold and ss_cold_rclow against 14.5 mV in the specified setting (W-9). The stage-one tail keeps 37 mV at ss_cold and 32 mV at fs_cold with its eleven switched fingers.

Crossings
---------

``make crossings`` has not been run again on the re-placed core of the drawn macro, so the table below describes the core before re-placement.

``make crossings`` writes a configuration under build/crossings with the corners below in place of the five of the limits file, and runs the short benches (open_loop, loop_diff, loop_cm1, loop_cm2, output_cm and test_bus) on the extracted core with every row that reads them. It is not part of CI.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ff_cold_low
     - ff
     - 1.62 V
     - -40 C
     - low
   * - ss_cold_high
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ss_hot_rclow
     - ss
     - 1.62 V
     - 125 C
     - low
   * - ss_cold_rclow
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_rchigh
     - ff
     - 1.98 V
     - 125 C
     - high
   * - ff_cold_rchigh
     - ff
     - 1.98 V
     - -40 C
     - high
   * - sf_hot
     - sf
     - 1.62 V
     - 125 C
     - nominal
   * - sf_cold
     - sf
     - 1.62 V
     - -40 C
     - nominal
   * - fs_hot
     - fs
     - 1.62 V
     - 125 C
     - nominal
   * - fs_cold
     - fs
     - 1.62 V
     - -40 C
     - nominal

The crossing run of the core of the bandwidth issue, before it was re-placed for the macro (``make crossings``, on the extracted core with the schematic mux, every row of both settings that reads the short benches) ended with SIGNOFF FAIL: three own rows of the wide setting are missed at a crossing, and every other row is met at every one of the eleven crossings, every code and input common mode. The worst figures were:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
   * - dc_gain
     - at least 60 dB
     - 64.81 dB
     - ff_hot_low
   * - unity_gain_freq
     - at least 40 MHz
     - 47.89 MHz
     - ff_hot_rchigh
   * - pm_differential
     - at least 50 deg
     - 62.44 deg
     - ss_cold_rclow code=1
   * - pm_cm_first
     - at least 50 deg
     - 54.35 deg
     - ff_cold_rchigh code=0
   * - pm_cm_second
     - at least 50 deg
     - 72.64 deg
     - ff_cold_rchigh code=0
   * - output_cm_error
     - at most 20 mV
     - 2.967 mV
     - ff_hot_rchigh code=3
   * - test_bus_error
     - at most 5 mV
     - 0.443 mV
     - sf_cold code=2
   * - output_cm_swing
     - at most 20 mV
     - 2.881 mV
     - ff_hot_rchigh code=3
   * - dc_gain_margin
     - at least 63 dB
     - 64.81 dB
     - ff_hot_low
   * - test_bus_excursion
     - at most 300 mV
     - 207 mV
     - ff_hot_rchigh code=3
   * - test_bus_recovery
     - at most 10 us
     - 5.375 us
     - ff_hot_rchigh code=3
   * - test_bus_isolation
     - at most 5 mV
     - 1.697 mV
     - sf_hot code=0
   * - pm_differential_cm_range
     - at least 50 deg
     - 62.15 deg
     - ss_cold_rclow cm_shift=0.1 code=0
   * - pm_cm_first_cm_range
     - at least 50 deg
     - 54.22 deg
     - ff_cold_rchigh cm_shift=0.1 code=0
   * - pm_cm_second_cm_range
     - at least 50 deg
     - 72.53 deg
     - ff_cold_rchigh cm_shift=0.1 code=0
   * - pm_differential_inband
     - at least 30 deg
     - 62.15 deg
     - ss_cold_rclow cm_shift=0.1 code=0
   * - gain_margin_differential
     - at least 10 dB
     - 17.36 dB
     - ss_cold_rclow cm_shift=0.1 code=0
   * - rolloff_differential
     - at most -10 dB
     - -30.57 dB
     - ff_hot_rchigh cm_shift=-0.1 code=2
   * - pm_cm_first_inband
     - at least 30 deg
     - 54.22 deg
     - ff_cold_rchigh cm_shift=0.1 code=0
   * - gain_margin_cm_first
     - at least 10 dB
     - 29.74 dB
     - ff_cold_low cm_shift=0.1 code=3
   * - rolloff_cm_first
     - at most -10 dB
     - -29.56 dB
     - ss_hot_rclow cm_shift=-0.1 code=1
   * - pm_cm_second_inband
     - at least 30 deg
     - 53.12 deg
     - ss_cold_rclow cm_shift=-0.1 code=1
   * - gain_margin_cm_second
     - at least 10 dB
     - 35.57 dB
     - ff_cold_low cm_shift=0.1 code=3
   * - rolloff_cm_second
     - at most -10 dB
     - -12.15 dB
     - ss_hot_rclow cm_shift=0 code=3
   * - dc_gain_wide
     - at least 60 dB
     - 64.44 dB
     - ff_hot_low wide=1
   * - unity_gain_freq_wide
     - at least 80 MHz
     - 81.28 MHz
     - ss_hot_rclow wide=1
   * - pm_differential_wide
     - at least 50 deg
     - 64.77 deg
     - ss_cold_rclow cm_shift=0.1 code=0 wide=1
   * - pm_differential_inband_wide
     - at least 30 deg
     - 64.77 deg
     - ss_cold_rclow cm_shift=0.1 code=0 wide=1
   * - gain_margin_differential_wide
     - at least 10 dB
     - 12.12 dB
     - ss_cold_high cm_shift=0.1 code=0 wide=1
   * - rolloff_differential_wide
     - at most -10 dB
     - -31.76 dB
     - ff_hot_rchigh cm_shift=-0.1 code=3 wide=1
   * - pm_cm_first_wide
     - at least 50 deg
     - 50.36 deg
     - ss_cold_rclow cm_shift=-0.1 code=0 wide=1
   * - pm_cm_first_inband_wide
     - at least 30 deg
     - 36.38 deg
     - fs_cold cm_shift=-0.1 code=3 wide=1
   * - gain_margin_cm_first_wide
     - at least 10 dB
     - 31.04 dB
     - ff_cold_rchigh cm_shift=0.1 code=0 wide=1
   * - rolloff_cm_first_wide
     - at most -10 dB
     - -29.36 dB
     - ss_hot_rclow cm_shift=-0.1 code=3 wide=1
   * - pm_cm_second_wide
     - at least 50 deg
     - 71.31 deg
     - fs_cold cm_shift=-0.1 code=0 wide=1
   * - pm_cm_second_inband_wide
     - at least 30 deg
     - 32.95 deg
     - ss_cold_rclow cm_shift=-0.1 code=0 wide=1
   * - gain_margin_cm_second_wide
     - at least 10 dB
     - 35.36 dB
     - ff_cold_low cm_shift=0.1 code=3 wide=1
   * - rolloff_cm_second_wide
     - at most -10 dB
     - -9.375 dB (missed)
     - ss_cold_rclow cm_shift=0.1 code=3 wide=1
   * - output_cm_error_wide
     - at most 20 mV
     - 2.991 mV
     - ff_hot_rchigh code=3 wide=1
   * - output_cm_swing_wide
     - at most 20 mV
     - 2.904 mV
     - ff_hot_rchigh code=3 wide=1
   * - test_bus_error_wide
     - at most 5 mV
     - 0.4413 mV
     - sf_cold code=2 wide=1
   * - test_bus_excursion_wide
     - at most 300 mV
     - 205.5 mV
     - ff_hot_rchigh code=3 wide=1
   * - test_bus_recovery_wide
     - at most 10 us
     - 5.381 us
     - ff_hot_rchigh code=3 wide=1
   * - pm_differential_integrator
     - at least 50 deg
     - 47.99 deg (missed)
     - ss_cold_high cfb=2 code=0 wide=1
   * - pm_differential_inband_integrator
     - at least 30 deg
     - 47.99 deg
     - ss_cold_high cfb=2 code=0 wide=1
   * - pm_cm_first_integrator
     - at least 50 deg
     - 48.99 deg (missed)
     - ff_cold_rchigh cfb=2 code=0 wide=1
   * - pm_cm_first_inband_integrator
     - at least 30 deg
     - 48.99 deg
     - ff_cold_rchigh cfb=2 code=0 wide=1
   * - pm_cm_second_integrator
     - at least 50 deg
     - 71.35 deg
     - ff_cold_rchigh cfb=2 code=0 wide=0
   * - pm_cm_second_inband_integrator
     - at least 30 deg
     - 64.82 deg
     - fs_cold cfb=2 code=0 wide=1

The three misses are in the wide setting and stand in the pending list. Loop two's roll-off reads -9.4 to -9.9 dB a decade above its crossover at ss, 1.62 V, -40 C with res and cap low (six of its cases), where it reads -12.0 dB at worst over the five corners. In the integrator network the gain-2 loop reads 48.0 deg at ss, 1.98 V, -40 C with res and cap high, where the higher supply puts its crossover near the amplifier's own unity-gain frequency, and loop one reads 49.0 deg at ff, 1.98 V, -40 C with res and cap high, the corner of the review's own case R5-2 (58.4 deg at worst over the five corners in the specified setting, 50.9 deg in the wide one). A larger wide Miller capacitor or a lower zero resistor buys the integrator margin back at the cost of the wide unity-gain frequency, which keeps 3.5 % above its 3 sigma limit (design failures, Wide setting at the crossings). The specified setting meets every row at every crossing, with loop one at 54.2 deg at its crossover at ff_cold_rchigh as its thinnest margin.

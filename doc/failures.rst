Design failures
===============

Each note gives what failed, its cause and the fix. The runs named are ngspice runs of the project's benches, most of them through ``signoff sim`` or ``signoff run``.

Bias diode model bin
--------------------
The first netlist stopped in ngspice with "Dsub is negative" in BSIM4 parameter checking. An nfet_01v8 of W = 4 um, L = 1 um in two fingers of 2 um falls in a model bin with a negative Dsub, while one finger of 4 um and other finger widths load. The bias diode was then made 16 um in two fingers of 8 um, and later 64 um in eight fingers of 8 um (W = 64, L = 1, nf = 8), when every NMOS current source moved to 0.31 uA/um (see Loop-one tail at the edge of saturation).

Stage-two output resistance at L = 0.15 um
------------------------------------------
With the planned 400/0.15 um second stage the tt operating point showed 361 uA a side instead of 220 uA and 1.71 mW, and gds of 0.68 mS, so stage two gave only 17 dB. Drain-induced barrier lowering at 0.15 um both lowers the output resistance and makes the stage carry more than the replica sets, because the replica sits at VSD = VSG and stage two at VDD/2. Stage two and the replica are now at L = 0.25 um and 0.28 uA/um, which gives about 28 dB and keeps VSG at 1.03 V at ss_cold.

Common-mode oscillation of the first cut
----------------------------------------
The first full netlist held its operating point but its idle transient left it within 2 us and swung the outputs rail to rail at about 1.3 MHz. Both common-mode loops crossed near 15 MHz with negative margin. Loop one then got a series RC from CTL1 to VDD and a 1:4 mirror, and loop two a 1:12 mirror with 1 pF Miller capacitors from CTL2 to each output. A parameter sweep over these elements at tt and ss_cold chose the values. Both mirrors were later made 1:1 (see the test bus note below).

Latched state with a fixed sink
-------------------------------
While the sink was split into a part on IBIAS and a part on CTL2, ngspice found a second DC solution in several runs. The fixed part pulls the outputs to VSS, the gain-2 network then takes the input common mode to about 0.6 V, the input pair starves, the first-stage outputs rise to VDD and stage two turns off, so the state holds itself. The whole sink now hangs on CTL2, which loop two turns off when the outputs are low.

Positive common-mode path through the feedback network
------------------------------------------------------
With either loop opened, the output common mode reaches the input common mode through the gain-2 network (one third), changes the stage-one tail current through the tail's output conductance, and comes back through stage two in phase. This path had a gain of 40 dB at ss_cold, where the tail sat at 0.16 V near the edge of saturation, so the loop_cm benches saw an unstable opened circuit. The NMOS current sources then ran at 1.25 uA/um for a lower saturation voltage (now 0.31 uA/um), and loop two keeps about 58 dB of DC gain or more so that it outweighs the path. A tail of L = 4 um was tried and measured about the same output conductance per unit current at 0.2 V (0.30 against 0.33 per volt), so the length stayed at 1 um.

Loop two at full swing
----------------------
output_cm_swing read 25.7 mV at tt with the split pair on the outputs themselves, which confirmed the second review's case. Source degeneration of 100 kOhm first fixed the swing (1.5 mV) but cut loop two's DC gain to 40 dB, below the positive path above at ss_cold. The compensated tap string keeps the full gain, and the signoff run of the schematic gives at most 2.66 mV.

Loop one with code 11 at the ss corners
---------------------------------------
With code 11 the 20 pF bus on CTL2 lowers loop two's gain between 10 and 100 kHz by about 13 dB. At ss_hot and ss_cold the circuit with CTL1 opened then had an unstable pole pair near 50 kHz, so loop_cm1 had no margin to read, although the closed circuit settled (test_bus recovery 10 us). A res_high_po load from each first-stage output to REF1 lowers the first-stage common-mode gain and with it the positive path. At 1 MOhm it cleared ss_hot (62.5 deg) but not ss_cold, and at 600 kOhm the signoff run reads 62.7 deg at ss_hot and 59.8 deg at ss_cold. The load costs 1.4 dB of differential gain, and ff_hot now has 61.6 dB.

Error amplifiers without the current for a test access
------------------------------------------------------
With the bus parked at a rail, code 11 drew 5 to 7 uA from CTL2 (13 uA at ff), while loop two's 1:12 mirror could deliver 1.7 uA, so the output common mode ran to 1.6 V and back (third review, R3-6). A 1:1 mirror at L = 0.25 um with the 1 pF Miller capacitors left only 42 deg for loop two at tt, because its dominant pole moved up twelve times next to loop one's response near 700 kHz. A 1:2 mirror with 1.8 pF Miller capacitors brought the excursion to about 100 mV at ss_cold but read 428 mV at ff_cold, where the bus draws more than the 10 uA the mirror can give. The mirror is now 1:1 at L = 0.5 um, which after loop one's repair below keeps at least 86.8 deg over the corners, codes and input common-mode range in the signoff run. Loop one first took 1:1 with its 10 uA tails, which left 314 mV of excursion at ss_cold with code 01, so its tails are now 20 uA.

Loop one's series network after the mirror change
-------------------------------------------------
With the 1:1 mirror loop one crossed near 20 MHz with 22 to 28 deg at 27 kOhm and 10 pF. Sweeps of the resistor gave 55 deg at 5.6 kOhm, and at 3.8 kOhm with 10 pF the opened circuit had an unstable pole with code 11 at ss_cold. Doubling the capacitor to 20 pF (twelve 28.7 um units) with 4.2 kOhm gave 66 to 70 deg at every corner and code.

Loop-one tail at the edge of saturation
---------------------------------------
At 1.25 uA/um the loop-one tails had a VDSAT of 83 mV at ss_cold and sat at 68 mV of VDS, because REF1 is only 0.60 V there. Wider split pairs gain little (21 mV of VGS for twice the width in weak inversion), so every NMOS current source now runs at 0.31 uA/um (VDSAT 52 mV), and loop one's pairs are 64/1 um. With 20 uA tails the margin at ss_cold is 14 mV. An input pair of 40/1 um for the stage-one tail cost 16 deg of differential margin at ff_cold and was not kept.

Unity-gain frequency of the extracted core
------------------------------------------
The first extracted run read 38.8 MHz at ss_hot with Cc = 1.0 pF (42.0 MHz on the schematic), and 37.3 MHz at 3 sigma over mismatch. Cc is now 0.82 pF, which gives 43.0 MHz and 41.7 MHz at 3 sigma, and leaves 53.9 deg of differential margin at ff_cold.

DC gain target of 63 dB
-----------------------
The third review asked for 63 dB at every corner and crossing. The best figure is 61.6 dB at ff_hot, and the attempts were these, each run on the schematic with Cc = 1.0 pF through ``signoff sim``, with loop_cm1 at the cold corners and open_loop at ff_hot and at the ff, 1.62 V, 125 C crossing:

1. Without the 630 kOhm loads the gain reached 63.9 dB at ff_hot, but loop one's opened circuit had an unstable pole at ss_cold and ff_cold with codes 00, 10 and 11.
2. A stage-one tail of 384/2 um without the loads left only code 11 at the cold corners unstable. With loads of 1.3 MOhm it read 62.4 dB at ff_hot and 61.5 dB at the crossing.
3. Loads of 40/2 um gave 62.6 dB and cost loop one 16 deg at ff_cold (49.8 deg).
4. An input pair at L = 2 um gave up to 63.4 dB, but 20/2 um fell to 33.7 MHz at ss_hot and 40/2 um to 41 deg of differential margin.
5. Stage two at L = 0.5 um gave 69.7 dB, but 39.1 MHz at ss_hot, 10 mV of loop-one tail headroom at ss_cold and an unstable opened circuit for loop two.

The first-stage output conductance at ff_hot is 4.1 uS from the input pair, 1.5 uS from the load and 1.7 uS from the common-mode loads, and stage two's pfets at L = 0.25 um give 118 uS of the 148 uS at the output. A cascode on the input pair would raise the first term and is a change of the architecture, so the row stayed open. It was met later by a change of the first-stage load (see First-stage common-mode load below).

Core pins read from the wrong cell
----------------------------------
The first assembly of herdcm_core shorted every port to VSS in LVS. After the three block scripts had run, ``load`` of an earlier block left the last block in hand, ``findlabel`` then found no pin and the box kept the previous block's outline, so each stub and via2 spanned a whole block. The core script now reads each block's pins right after drawing it and stops when a pin is missing.

Bench probes of inner nets after extraction
-------------------------------------------
The output_cm bench printed the least tail and pair VDS from inner nets of the schematic (xdut.xcore.xota.tail and others). On the extracted core those names are not there, ngspice refused the lines and the run gave no figure. The probes left the bench, and the headroom bench, which runs on the schematic only (``make headroom``), prints VDS - VDSAT instead.

Circuit fault without effect on the extracted core
--------------------------------------------------
Once herdcm_core had its layout key, the loop_one_wrong_side patch to cells/cmfb_first.spice no longer changed any simulation, because the rows simulate the netlist extracted from the layout, and the fault caught nothing. The patch now makes the same slip in the layout script as well, and the fault rebuilds the layout.

Test bus leakage with code 00
-----------------------------
The first run of the bus isolation row (test_bus at ff_hot, code 00) read 72 mV: a bus parked at VDD fell to 1.908 V in 20 us. Each off pfet of the transmission gates had VSG = 0 against the bus and, at L = 0.18 um, leaked 28 nA into its isolation resistor (about 84 nA for the three, into 20 pF). At L = 0.5 um the same pfet leaks 0.18 nA, but it is then off at mid-rail at ss_cold, and test_bus_error with code 11 at ss_cold rose from 0.26 to 1.39 mV because only the nfet carried CTL2. The nfets are now 20 um in two fingers, which gives 0.48 mV there and 1.15 mV of drift at ff_hot with code 00 (``signoff sim`` of test_bus, one corner at a time).

Model unity-gain frequency from the pole product
------------------------------------------------
The first model multiplied the textbook Miller pole, second pole and nulling zero, and gave 48.7 MHz at tt against 54.7 MHz for the transistors (11 % low). The second pole lies between 42 and 59 MHz, next to the crossover, where the separated-pole forms no longer hold. The model now solves the two node equations of the half circuit and prints the textbook poles beside the result, and model_ugf reads 1.25 to 1.89 % in the signoff run.

HD3 from the static cubic alone
-------------------------------
Dividing the static cubic of the loop by the loop gain at 2 MHz gave -75 dBc against -89.9 dBc from a transistor spectrum at tt. The DC cubic comes from stage two, whose third harmonic sees the closed loop's output impedance at 6 MHz, and the input pair's own cubic acts on the error that the loop leaves at 2 MHz. Without the pair term the model read -78 dBc at 5 MHz against -58 dBc for the transistors. The model now adds both terms as phasors and stays within 4 dB of the transistor spectra up to 1.2 Vpp (``make model_records``).

DC sweep under the sign-off settings
------------------------------------
The cubic's first deck used .dc, which took 45 s a corner, because under the ngbehavior=hsa setting that signoff gives ngspice every point starts again from gmin stepping. A 40 us ramp in a transient gives the same transfer in 6 s.

Noise at 1 MHz from a swept spectrum
------------------------------------
Once the noise bench swept 1 kHz to 100 MHz for the datasheet, ngspice refused a measure on the noise plot, so vn_nv had no value. The bench now copies the spectrum into an ac plot of the same sweep and measures there, and prints no vn_nv when the measure misses, so the row fails rather than reading zero.

Loop two conditionally stable through its Miller capacitors
-----------------------------------------------------------
With the new in-band figure of the loop script, loop_cm2 read -15.4 deg at ss_cold_rclow with the input common mode 100 mV low, and at most 36 deg at any corner, while the margin at the crossover was about 90 deg. The phase of T fell below -180 deg near 2 MHz with 40 dB of loop gain. The sink-to-output path alone (loop opened at NGATE, read with CTL2 free) rose from 26 dB to 49 dB near 560 kHz and lost 150 deg within half a decade. The resonance stayed when the gain-2 network's common-mode path was replaced by fixed input and output sources, so the positive path through the network was not its cause, and a longer stage-one tail (384/2 and 768/4 um) made it worse. With the loop opened at NGATE, CTL2 follows the outputs through the split pairs as well as through the Miller capacitors, so the capacitors show the pairs' transconductance at the outputs as a negative conductance of about gm Cm/(Cm + Cd), near 0.38 mS against an output common-mode conductance near 0.09 mS at ss_cold. A 2 to 10 kOhm resistor in series with each Miller capacitor brought the loop gain a decade above the crossover from -3.5 dB to -10 dB but left the in-band phase at -11 to -1 deg. A smaller Miller capacitor with a larger one to VSS lost the margin at the crossover (0 to 16 deg). Resistors of 21 kOhm in each source of the split pairs hold each pair's gm near 35 uS, and with 5 kOhm in series with each Miller capacitor the schematic reads at least 44 deg in band and -12.8 dB a decade above the crossover at the 16 corners and crossings, every code and input common mode.

Output common mode under mismatch with the degenerated loop two
----------------------------------------------------------------
The degenerated pairs lowered loop two's DC gain from about 67 dB to 52 to 56 dB, and output_cm_mismatch read 22.8 mV at 3 sigma on the schematic (mean 5.9 mV). Stage two's current follows loop one's offset by about 3 % per mV in weak inversion, and loop two now took a larger output error to absorb that current. Source resistors 1.41 um wide read 17.6 mV, and 10 kOhm with a larger CTL2 capacitor 14.9 mV but only 31.7 deg in band. Loop two's mirror is now 144/1 um (pfets) and 32/4 um (nfets), which raises the output resistance at CTL2 and the DC gain to 59.5 to 62.8 dB, and reads 12.0 mV at 3 sigma with 44 deg in band.

Loop one's resonance near 150 kHz
---------------------------------
loop_cm1 read 17.4 deg in band at ss, 1.98 V, -40 C with code 11 on the landed design, and -11.8 deg at fs_cold once loop two was degenerated, with T peaking near 150 kHz. The Miller capacitors of stage two carry the output common mode back to the first-stage outputs, and loop two's closed-loop common-mode output impedance rises with frequency below its crossover, so the first-stage outputs see a negative conductance that grows with frequency. The 630 kOhm loads damp it with 1.6 uS. Loads of 157 and 78 kOhm read 27.6 and 31.5 deg in band but cost 4 to 8 dB of differential gain. The loads are now degenerated diode and cross-coupled pfets (see the next note), which give about 28 uS to the common mode and about -1 uS to the difference, and loop one reads at least 56 deg in band on the schematic.

First-stage common-mode load
----------------------------
The 630 kOhm loads were replaced by a diode-connected pfet and a cross-coupled pfet on each first-stage output, at the replica's length so that their current follows REF1, each with 27 kOhm in its source. A first cut with 100 kOhm and 4 um devices, with the cross-coupled device as wide as the diode or 1.4 times wider, gained 1.9 and 2.4 dB at the ff, 1.62 V, 125 C crossing but left too little common-mode load for loop one (19.6 deg in band at fs_cold). The kept sizes (diodes 8/0.25 um, cross-coupled 12/0.25 um, 27 kOhm) give 65.0 dB at the ff, 1.62 V, 125 C crossing on the schematic and at most 69.7 dB at any corner or crossing, so the first stage stays far from latching. On the extracted core the signoff run reads 65.8 to 68.2 dB at the five corners.

Loop-one tail headroom
----------------------
The loop-one tails keep 14.5 mV of VDS - VDSAT at ss_cold, because REF1 is 0.60 V there and the split pair needs about 0.5 V of VGS. Each doubling of the pair's width lowers VGS by about 19 mV. Pairs of 128/1 um gave 34 mV but 47.9 deg for loop one at ff, 1.98 V, -40 C with res and cap high, and 256/1 um gave 53 mV but 37.7 deg and 47.2 MHz of unity-gain frequency at ss_hot, from their gate capacitance on the first-stage outputs. 128/0.5 um gave only 28 mV, because the LVT device's threshold rises at L = 0.5 um. The pairs stay 64/1 um, and the shortfall is listed in the design review's headroom table.

Shorter input pair for tail headroom
------------------------------------
An input pair of 40/0.5 or 80/0.25 um at the same area lowers its VGS and gives the stage-one tail more VDS, which was tried against loop two's resonance. loop_cm2 read 2.2 and 3.1 deg in band at ss_cold against -6.7 deg, so the pair stays 20/1 um.


Weak pull-down model bin
------------------------
The first netlist of the wide setting gave WIDE a pull-down of one nfet_01v8 at W = 0.42 um, L = 20 um with its gate on VDD. Every bench of the specified setting at ss_hot and ss_cold then stopped with a failed operating point ("timestep too small"), because ngspice rejects that device at ss, 125 C: its model bin (L from 8 to 20 um at W = 0.42 um) reads "Pclm is not positive". The pull-down is now two devices of 0.42/6 um in series, which load at every corner.

Gain margin of the first wide Miller network
--------------------------------------------
The first wide Miller network was 0.52 pF (16 um square) with 0.30 pF switched in for the specified setting, and a zero resistor of 1.41/2.5 um in series with 1.41/7.5 um. On the schematic it reached 97.3 MHz at ss_hot, but the gain-2 loop kept only 10.9 dB of gain margin at ss_cold with the input common mode 100 mV high, against the 10 dB of its row, before extraction. A longer zero resistor lowered the margin further (10.0 dB at 1.41/9.5 um), and a larger fixed capacitor raised the phase margin by 5 deg. The network is now 18 um square fixed with a 9 um square switched section (0.66 and 0.83 pF) and 1.41/6 um switched out, which reads 94.7 MHz at ss_hot, 12.1 dB at ss_cold and 65.4 deg at ff_cold on the schematic. The integrator network of an active-RC filter (2 pF across each 40 kOhm) then showed that this point was still too fast for a loop that crosses near the amplifier's own unity-gain frequency: the gain-2 loop read 49.7 deg at 128 MHz at ss_cold in the wide setting. The fixed section is now 19 um square with a 7 um square switched section (0.74 and 0.84 pF), 1.41/5 um is switched out, and the stage-two gate switches are 20/0.15 um and 60/0.25 um, whose smaller junctions gave back bandwidth. That reads 90.7 MHz at ss_hot, 87.7 MHz at ff_hot, 53.5 deg in the integrator network and 12.8 dB of gain margin at ss_cold on the schematic.

Leakage of the parked stage-two gate switches
---------------------------------------------
The model bench of the wide setting's first netlist found 0.74 uA flowing from each parked stage-two gate (held at VDD in the specified setting) through the off pfet of its transmission gate into the first-stage output at ff_hot. That pfet was 80/0.15 um and sat at 0.4 V of VSD, and its 1.55 uS of leakage conductance against about 4.5 uS of first-stage output conductance lowered the DC gain of the specified setting at ff_hot from 66.0 to 63.5 dB on the schematic. The pfets are now 120/0.25 um, which restores 66.0 dB and costs the wide setting 2.8 MHz of its unity-gain frequency at ss_hot (91.9 MHz, schematic).

Wide unity-gain frequency of the drawn core
-------------------------------------------
The first drawing of the wide setting put stage two's 320 fingers in one row, and the extracted core reached only 75.8 MHz at ss_hot and 74.5 MHz at ff_hot in the wide setting, against 90.7 MHz on the schematic and the 80 MHz of its row (30 samples at ss_hot gave 71.1 MHz at 3 sigma). The outputs carried 683 fF of wiring, 293 fF of it to VDD from output strips beside supply strips in metal1 along the whole row, and the first-stage outputs 308 fF. Below the crossover the open-loop gain times frequency read 62 MHz, so the loss was in the Miller node and its wiring rather than in Cc, and neither a smaller Cc (0.59 pF) nor larger stage-two gate switches raised it. Two changes closed it. The stage-one tail takes eleven switched fingers instead of seven (1.46 times its current, 81.2 MHz at ss_hot), and stage two, the sinks and the loads now carry metal1 only under their own tracks, with the output tracks narrower and apart and the first-stage lines over stage two only. The outputs carry 429 fF and the first-stage outputs 249 fF, and the extracted core reads 88.1 MHz at ss_hot and 86.5 MHz at ff_hot.

Wide setting at the crossings
-----------------------------
The crossing run of the drawn core (``make crossings``) found three own rows of the wide setting missed, while the five corners meet them. Loop two's loop gain a decade above its crossover reads -9.4 dB at ss, 1.62 V, -40 C with res and cap low, against -12.0 dB at ss_cold. In the integrator network the gain-2 loop reads 48.0 deg at ss, 1.98 V, -40 C with res and cap high, and loop one 49.0 deg at ff, 1.98 V, -40 C with res and cap high. The integrator's gain-2 loop crosses close to the amplifier's own unity-gain frequency, which the cold corners at high supply push furthest up, and every change of the wide Miller network tried so far (three sizes of the capacitor and zero resistor, and the tail's share) traded this margin one for one against the wide unity-gain frequency at ss_hot and ff_hot, which keeps only 3.5 % above its 3 sigma limit. One attempt on the extracted decks of the crossing run (ngspice on the decks that signoff wrote, with the Miller capacitors' size changed in the extracted netlist) took the fixed capacitor to 20 um square, which leaves a 3 um switched section for the specified setting's 0.84 pF. It lifted loop one's integrator margin at ff, 1.98 V, -40 C by 2.1 deg but the gain-2 loop's at ss, 1.98 V, -40 C by only 0.4 deg, and cost 1.2 MHz at ff_hot, so it was not taken. Loop two's roll-off has had no attempt of its own. The three cases stand in the pending list.

Stubs of both rows on one metal
-------------------------------
The first two-row floorplan of the core dropped every pin to its channel track on metal2, from the OTA above and from both loops below. LVS found OUTP shorted to PGATE: where a pin of the north row and a pin of the south row share an x, a stub that runs down to a low track overlaps one that runs up to a high track. The south row's stubs now rise on metal4, with a via2 and via3 stack at the pin and a via3 onto the track, so stubs from both rows may share an x.

Isolation resistors in straight segments
----------------------------------------
The first drawing of the test mux made each 95 kOhm isolation resistor from nine straight res_high_po segments joined in series. Each segment carries the model's end resistance, about 8 % more in all, and the worst test bus error of the mux alone rose from 0.49 to 1.0 mV. Shorter segments to make up for it failed LVS, which compares the resistor's length. Each resistor is now one snake from the generator (nx 9). Magic extracts a snake 0.385 um short at each bend, so the segments are drawn that much longer, and the resistor extracts at 94.98 um.

Loop one's capacitor against the narrower channel
-------------------------------------------------
With the channel's spacing cut from 0.8 to 0.6 um, DRC found two of loop one's MIM units within 1.34 um of the metal3 pads at its pins' via stacks (capm.11, and capm.2b in KLayout's deck), because the block lies upside down with its pins on the channel and the units' plates reached the pin edge. The units are now turned so that their contact strips face the pin edge, which keeps the plates clear of the pads.

Loop one's wide margin in the tightened core
--------------------------------------------
Once the blocks were re-placed for the macro, loop one in the wide setting read 48.0 deg at ss_cold with the input common mode at VDD/2 - 100 mV (row pm_cm_first_wide, at least 50 deg) and 47.7 deg in the integrator network (pm_cm_first_integrator), against 51.0 and 50.9 deg on the core of the bandwidth issue. The joined CTL1 and PGATE carried 154 fF of wiring against 84 fF before, because both tracks ran from the channel's west end, where the top level joined them, and CTL1 lay beside REF1, loop one's reference, over its whole length. Three attempts followed, each through ``signoff sim`` of loop_cm1 at ss_cold with WIDE high.

1. The joints moved to just east of the PGATE and NGATE stubs, every track that is no port of the macro spans only its own stubs, and loop one was turned back so that its CTL1 pin faces the channel's middle: 49.9 and 49.6 deg.
2. The tracks reordered so that no control line runs beside REF1 or a sensed line: 49.8 and 49.6 deg, so the first order was kept.
3. Loop two and loop one exchanged in the south row, which puts loop one's CTL1 pin under the OTA's PGATE pin and brings the joined net back to 87 fF: 49.9 and 49.7 deg. Loop two keeps 66.4 deg and a roll-off of -12.6 dB at ss_cold in the wide setting, and the wide unity-gain frequency reads 87.5 MHz at ss_hot, so this floorplan was kept.

The rest of the loss is in loop one itself. Its compensation capacitor now lies over its split pairs and tails, and SENSE, REFSIDE and both tails each carry about 15 fF more to the capacitor's VDD plate. With 30 % of those nodes' capacitance taken out of the extracted deck, the integrator case gained 0.6 deg, which would meet both rows. A drawing that keeps the plate off those nodes has not been tried, and both rows stand in the pending list.

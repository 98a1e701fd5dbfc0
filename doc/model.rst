Model
=====

The Python model of herdcm (model/herdcm.py) treats the amplifier as its differential half circuit. Two gain nodes, the first-stage output (node 1) and the output (node 2), are joined by the Miller branch, Cgd of stage two in parallel with Rz in series with the Miller capacitors. The first-stage output is loaded by the input pair, the stage-one load and the common-mode load. The output is loaded by stage two, the gain-2 network, the tap string and loop two's Miller capacitor in series with its 5 kOhm resistor to CTL2, which is an AC ground for the differential signal. The gain-2 network closes the loop. Every parameter is taken per corner and per bandwidth setting from block benches run on the netlist under test, so the corner's resistor and capacitor values are included, and on the netlist that Magic extracts from the layout also the wiring capacitance.

Equations
---------

The Miller branch of one half runs from node 1 through Rz to its middle node (ZP). The middle node carries Cz, the capacitance of the network's switches, to ground, and Yc = sCc + sCs / (1 + sRsCs) to the output, where Cs is the switched capacitor and Rs its switch. As a pi network the branch joins the two nodes by Y = sCgd + Yc / D and adds sCz / D to node 1 and Rz Yc sCz / D to node 2, with D = 1 + Rz (Yc + sCz). Without Cz and Cs, Y is sCgd + sCc / (1 + sRzCc). With G1 = go1 + sC1 and G2 = go2 + sC2 + sCl / (1 + sRlCl), each with its share of the branch, where Cl and Rl are loop two's Miller capacitor and its series resistor, the node equations give the open-loop gain

    A(s) = gm1 (gm2 - Y) / (G1 G2 + Y (G1 + G2 + gm2))

and the open-loop output impedance (G1 + Y) / (G1 G2 + Y (G1 + G2 + gm2)). The model prints the unity-gain frequency and the phase margin from these expressions, and the textbook estimates beside them:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - quantity
     - expression
   * - DC gain
     - (gm1 / go1) (gm2 / go2)
   * - Miller pole
     - go1 go2 / (go2 (C1 + Cm) + go1 (C2' + Cm) + gm2 Cm), with Cm = Cc + Cs + Cgd and C2' = C2 + Cl
   * - unity-gain estimate
     - gm1 / Cm
   * - second pole
     - gm2 Cm / (C1 C2' + Cm (C1 + C2'))
   * - nulling zero
     - 1 / ((Cc + Cs) (Rz - 1/gm2)), in the left half plane for Rz above 1/gm2
   * - feedback factor
     - (1/Rf) / (1/Rin + 1/Rf + sCin)
   * - closed-loop gain
     - (Rf / Rin) T / (1 + T), with T = beta A
   * - offset sigma
     - sqrt(2) times the root sum of the pair's threshold sigma, the loads' referred by gm3/gm1, and stage two's referred by the first-stage gain
   * - output common-mode error
     - the current by which loop two's mirror outputs disagree at CTL2, from their drain voltages and output conductances, over the split pairs' transconductance gm / (1 + (gm + gmb + gds) Rs) with their 21 kOhm source resistors
   * - HD3
     - stage two and the input pair added as phasors, see below

The Miller pole and the second pole are textbook estimates and lump Cl into the output capacitance. The exact expressions keep Rl, because near the crossover the branch is mostly resistive (Rl is about 6 kOhm at tt against 1.4 kOhm for Cl at 58 MHz). Lumped, the model's unity-gain frequency would fall 8 to 11 % below the transistors' at the five corners. The second pole sits close to the crossover at every corner (40 to 57 MHz against 46 to 74 MHz), so the estimate gm1/Cm is 25 to 42 % high and the exact expression is needed. The threshold sigma of each device comes from the kit's Pelgrom coefficients and the summed finger area in the netlist.

HD3 is the sum of two terms. The static cubic of the amplifier, measured in the loop at DC, comes from stage two, because the input pair sees well under a millivolt there. It is taken as a current go2 a3 Vo^3 / (4 a1^3) at the output, whose third harmonic sees the closed loop's output impedance Zout / (1 + T) at 3f. The input pair's own cubic acts on the error that the loop leaves at f, Vo / A(f), and its third harmonic reaches the output through A / (1 + T) at 3f. Above about 2 MHz the pair term dominates, and near 1.5 MHz the two cancel.

Common-mode load
----------------

Each first-stage output carries a diode-connected pfet and a cross-coupled pfet whose gate is on the other output. Each has its own source resistor of about 27 kOhm to VDD and its body on VDD. For the differential half circuit the two load the node with

    g_diode = (gm + gds) / (1 + (gm + gmb + gds) Rs)

    g_cross = (gds - gm) / (1 + (gm + gmb + gds) Rs)

and their sum is added to the output conductances of the input pair and the stage-one load in go1. The cross-coupled pfet is 1.5 times the diode, so the sum is slightly negative (-0.7 to -1.0 uS a side at the five corners, against 4.5 to 6.6 uS for go1), while for the common mode both terms are positive. gmb is kept because each source moves while the body does not. With it the model's DC gain matches the transistors' within 0.01 dB at every corner, and without it the model reads 0.44 dB high at tt.

The capacitance of these pfets is added to C1. The diode's gate-drain capacitance is left out because both its ends are on the same node. The cross-coupled pfet's gate-drain capacitance spans the two halves and counts twice. The gate-source capacitance is taken to AC ground, although the source follows the node through Rs, which overstates C1 by a few femtofarads. The pfets' threshold mismatch is not included in the offset sigma.

Bandwidth settings
------------------

The WIDE pin selects the specified setting (low, or open) or the wide one (high). In the wide setting a second set of stage-two fingers (XM5W, XM6W) takes its gates from the first-stage outputs through transmission gates, the sinks and the replica double, the stage-one tail takes eleven more fingers (XMTW), and the Miller network changes. The model takes these per setting:

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - quantity
     - specified
     - wide
   * - gm2
     - XM5, XM6
     - XM5 with XM5W, XM6 with XM6W
   * - go2 and drain capacitance
     - every finger, the parked ones included
     - every finger
   * - gate capacitance on node 1
     - XM5, XM6, and the open gate switches at VO1P and VO1N
     - both sets of fingers, and both sides of their gate switches
   * - leakage on node 1
     - the open gate switch to the parked gate at VDD
     - the open pull-up of the switched gate
   * - sink gm, for the offset
     - XM9, XM10
     - XM9 with XM9W, XM10 with XM10W
   * - tail current
     - from the operating point
     - from the operating point
   * - Rz
     - XRZ1 and XRZS1 in parallel with its switch
     - XRZ1 and XRZS1
   * - Cs and Rs
     - XCS1 and its switch
     - none, XCS1 in series with the open switch's capacitance at CSP loads the output
   * - Cz
     - the switches' capacitance at ZMP, ZP and CSP
     - the switches' capacitance at ZMP and ZP

The bench takes the setting from SIGNOFF_WIDE, which signoff sets from the bench's at parameter wide, and runs the specified setting when it is unset. It writes the setting into the ``.param wide`` line of each deck and stops when WON does not sit at the setting's level in the operating point, or when the wide setting is asked of a core without the WIDE pin. It finds WOFF and WON as the inverters from WIDE, and the switched fingers as those whose gate a transmission gate on WON and WOFF joins to VO1P, NGATE or IBIAS. The state of a switch follows from which of the two drives its nfet. A switch's resistance is 1 / gds of its two devices at the operating point, where its drain-source voltage is zero.

The switch across XRZS1 is far from a short. In the signoff run of the extracted core Rz reads 951 to 1647 Ohm in the specified setting and 1926 to 2701 Ohm in the wide one over the five corners, against about 850 Ohm for XRZ1 alone. The open gate switch of the parked fingers leaks into each first-stage output, most at ff_hot, and the model counts it in go1. Its pfets were 0.15 um long at first, and that leakage then cost the specified setting 2.5 dB of DC gain at ff_hot (design failures, Leakage of the parked stage-two gate switches). The tail carries 54.7 to 59.4 uA in the specified setting and 79.2 to 86.3 uA in the wide one. The gate switches' resistance against the switched fingers' gates forms a pole that the model leaves out, and its unity-gain frequency still agrees with the transistors' within 3.9 % in the wide setting.

Block benches
-------------

The model bench is the command bench model in signoff/herdcm.toml (``python3 model/bench.py``). It finds the devices of each role in $SIGNOFF_NETLIST by their terminals, sums their fingers, writes the decks below into $SIGNOFF_DIR and runs them two at a time. A schematic netlist is opened in place, its inner nets named as in the extracted one (xota/zp becomes xota_zp), so the same search serves both.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - deck
     - gives
   * - stages.sp
     - the operating point of the gain-2 loop opened at the gates as in the open_loop bench, with gm, gds, gmb and the charge capacitances of every finger of both stages, and the transistors' open-loop AC for the model_ugf row
   * - devices.sp
     - one resistor and one MIM capacitor of each size in the netlist at the corner, and the 4kTR check
   * - noise.sp
     - .noise at 1 MHz with each device's share, loop opened at the gates as in the noise bench
   * - transfer.sp
     - the static transfer of the loop from a slow ramp, for the cubic
   * - pair.sp
     - the input pair alone at its operating point, swept over +-100 mV, for its cubic

Node capacitance is the sum of the device terminal capacitances (the intrinsic part, the junction and the overlap), the MIM capacitors at the node and the extracted wiring capacitance. A capacitor between the two halves counts twice to ground. The tap string of loop two is compensated, so it loads the output with 324 kOhm in parallel with its two capacitors in series. Loop two's Miller capacitor, with the wiring between the output and its own MILP or MILN node, forms Cl, and the res_high_po segments from that node to CTL2 form Rl. The bench finds the common-mode load pfets, the split-pair devices of loop two and the resistor chains in their sources by their terminals, and it stops with an error naming the missing device or chain.

The transfer deck uses a ramp of 40 us in place of .dc. Under the ngbehavior=hsa setting that signoff gives ngspice, every .dc point starts again from gmin stepping, and the sweep took 45 s against 6 s for the ramp.

The bench exits non-zero when ngspice fails or reports an error, when a printed figure is missing or not a number, when a written table is truncated, when the device shares of the noise do not add up to the total within 1 %, or when the unity-gain frequency read again from the written sweep differs from the measure by more than 1 %. It takes about 12 s a corner.

Noise
-----

The kit's res_high_po makes thermal noise in .noise. tests/test_resistor_noise.py runs a 20 kOhm unit of the gain-2 network at 27 C and 125 C and the extracted nulling resistor against 4kTR, and the devices deck repeats the check at every corner (resistor_noise_ratio, 1.000 at all five). The noise figure counts every resistor of the bench, in these groups:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - group
     - resistors
   * - nulling resistor
     - Rz of both halves
   * - common-mode load resistors
     - the source resistors of the common-mode load pfets, the largest resistor share (1.51 nV/rtHz at tt)
   * - loop-one resistors
     - the compensation resistor at CTL1
   * - loop-two resistors
     - the tap string, the REF2 divider, the split pairs' source resistors and the resistors in series with the Miller capacitors
   * - gain-2 network
     - Rin and Rf, which load the outputs while the loop is opened at the gates
   * - test mux resistors
     - the isolation resistors of the test bus

The transistors fall in the groups input pair, stage-one loads, common-mode loads (the diode-connected and cross-coupled pfets, 1.16 nV/rtHz at tt), stage-one tail, stage two, loop one, loop two, setting switches (the inverters from WIDE and every device they drive) and test mux. The switched fingers fall in the groups of their fixed partners. noise_nv is the input-referred noise of the bare OTA at 1 MHz, as in the noise row. loop_noise_nv adds the thermal noise of Rin and Rf at the summing junctions and refers the sum to the input of the gain-2 loop.

Results
-------

The figures below come from ``make model_records`` on the extracted core of this design, which runs ``signoff sim signoff/herdcm.toml model`` at the five corners in each setting (``--at wide=1`` for the wide one), and ``python3 model/records.py build/model_records`` prints the table. The rows model_ugf and model_ugf_wide hold at every corner, with the model within 3.9 % of the transistors.

.. list-table::
   :header-rows: 1

   * - setting
     - corner
     - UGF model (MHz)
     - UGF transistors (MHz)
     - ugf_error_pct
     - gain model / transistors (dB)
     - pm_deg
     - offset_mv
     - noise_nv
     - cm_error_mv
     - hd3_dbc
     - Rz (Ohm)
     - Cc (pF)
   * - specified
     - tt
     - 61.0
     - 62.1
     - 1.74
     - 67.45 / 67.45
     - 68.4
     - 2.00
     - 13.3
     - 1.18
     - -87.8
     - 1444
     - 0.869
   * - specified
     - ss_hot
     - 47.7
     - 48.4
     - 1.51
     - 67.58 / 67.58
     - 71.2
     - 2.00
     - 17.4
     - 1.46
     - -90.1
     - 1647
     - 0.976
   * - specified
     - ss_cold
     - 64.2
     - 65.3
     - 1.71
     - 68.20 / 68.20
     - 68.0
     - 2.01
     - 10.9
     - 3.50
     - -82.8
     - 1199
     - 0.976
   * - specified
     - ff_cold
     - 74.0
     - 75.5
     - 1.88
     - 67.01 / 67.01
     - 64.5
     - 2.00
     - 10.5
     - 0.73
     - -92.8
     - 975
     - 0.768
   * - specified
     - ff_hot
     - 52.7
     - 53.5
     - 1.44
     - 65.83 / 65.83
     - 66.4
     - 1.99
     - 17.0
     - 0.73
     - -96.4
     - 951
     - 0.768
   * - wide
     - tt
     - 109.0
     - 107.5
     - 1.34
     - 67.59 / 67.60
     - 70.9
     - 1.99
     - 11.9
     - 1.20
     - -92.4
     - 2283
     - 0.766
   * - wide
     - ss_hot
     - 91.5
     - 88.1
     - 3.90
     - 67.47 / 67.46
     - 74.5
     - 1.99
     - 15.6
     - 1.48
     - -80.5
     - 2701
     - 0.859
   * - wide
     - ss_cold
     - 135.0
     - 133.9
     - 0.82
     - 68.54 / 68.55
     - 72.9
     - 1.99
     - 9.7
     - 3.52
     - -97.2
     - 2514
     - 0.859
   * - wide
     - ff_cold
     - 131.5
     - 131.4
     - 0.13
     - 67.28 / 67.28
     - 67.9
     - 1.98
     - 9.4
     - 0.75
     - -95.3
     - 1926
     - 0.679
   * - wide
     - ff_hot
     - 87.7
     - 86.4
     - 1.43
     - 65.46 / 65.46
     - 70.6
     - 1.98
     - 15.2
     - 0.70
     - -88.2
     - 2068
     - 0.679

The wide setting gains 1.73 times the bandwidth at tt for 1.77 times the power. The model's phase margin reads 1.5 to 2.4 deg above pm_differential of the signoff run in the specified setting, and 2.4 to 4.3 deg above pm_differential_wide in the wide one. The offset sigma is set by the pair's threshold mismatch, and the other terms are small. The common-mode error is the systematic part only, without mismatch, and covers the mirror outputs of loop two alone. In the wide setting hd3_dbc is -80.5 dBc at ss_hot, where the static cubic of stage two is larger, and the stretch row hd3 still holds. Rz and Cc are the Miller network's values at the operating point, the switches' resistance and capacitance included.

HD3 records
-----------

The records in this section come from ``make model_records`` on the extracted core of this design. It also runs the transistors in the gain-2 loop at tt for several amplitudes and frequencies (model/benches/spectrum.sp, 2 us to settle, then 8 periods, or 32 for the long spectrum) and takes the harmonics over whole periods. It writes doc/hd3.csv with the model over 0.4 to 1.6 Vpp and 0.5 to 10 MHz, doc/model_corners.csv with the corner figures of both settings and doc/hd3.png. The spectra are taken in the specified setting.

.. list-table::
   :header-rows: 1

   * - output (Vpp)
     - frequency (MHz)
     - model (dBc)
     - transistors (dBc)
   * - 1.2
     - 1
     - -97.0
     - -93.2
   * - 1.2
     - 2
     - -87.8
     - -89.3 (32 periods)
   * - 1.2
     - 5
     - -57.7
     - -58.1
   * - 0.6
     - 2
     - -99.9
     - -98.3
   * - 1.6
     - 2
     - -82.8
     - -87.9

.. image:: hd3.png

The stretch row hd3 (at most -60 dBc for 1.2 Vpp at 2 MHz) holds at every corner in both settings, at -80.5 dBc or lower in the run of the results table. The model tracks the transistors within 4 dB at 1.2 Vpp and below, and reads 5 dB high at 1.6 Vpp, where terms above the cubic matter. At 5 MHz the pair term takes HD3 to -58 dBc, and the model puts the -60 dBc crossing at 4.8 MHz for 1.2 Vpp.

Planted fault
-------------

The fault miller_quarter (tests/faults/miller_quarter.patch) draws both Miller capacitors and their switched sections at a quarter of their area (9.5 and 3.5 um squares) in cells/ota.spice and layout/ota.tcl, and is rebuilt with ``make layout``. The row pm_differential, which the fault entry names, reads 22.9 to 31.5 deg at the five corners and four codes in the faults check of ``signoff run signoff/herdcm.toml``. The model was not run on the faulted copy of this design. On the faulted copy of the design before the bandwidth setting its ugf_mhz rose from 58.2 to 90.9 MHz and its pm_deg fell from 65.5 to 30.3 deg at tt, with ugf_error_pct at 1.7 %.

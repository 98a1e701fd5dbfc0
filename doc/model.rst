Model
=====

The Python model of herdcm (model/herdcm.py) treats the amplifier as its differential half circuit. Two gain nodes, the first-stage output (node 1) and the output (node 2), are joined by the Miller branch, Cgd of stage two in parallel with Cc in series with Rz. The first-stage output is loaded by the input pair, the stage-one load and the common-mode load. The output is loaded by stage two, the gain-2 network, the tap string and loop two's Miller capacitor in series with its 5 kOhm resistor to CTL2, which is an AC ground for the differential signal. The gain-2 network closes the loop. Every parameter is taken per corner from block benches run on the netlist that Magic extracts from the layout, so wiring capacitance and the corner's resistor and capacitor values are included.

Equations
---------

With G1 = go1 + sC1, G2 = go2 + sC2 + sCl / (1 + sRlCl) and Y = sCgd + sCc / (1 + sRzCc), where Cl and Rl are loop two's Miller capacitor and its series resistor, the node equations give the open-loop gain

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
     - go1 go2 / (go2 (C1 + Cm) + go1 (C2' + Cm) + gm2 Cm), with Cm = Cc + Cgd and C2' = C2 + Cl
   * - unity-gain estimate
     - gm1 / Cm
   * - second pole
     - gm2 Cm / (C1 C2' + Cm (C1 + C2'))
   * - nulling zero
     - 1 / (Cc (Rz - 1/gm2)), in the left half plane for Rz above 1/gm2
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

Block benches
-------------

The model bench is the command bench model in signoff/herdcm.toml (``python3 model/bench.py``). It finds the devices of each role in $SIGNOFF_NETLIST by their terminals, sums their fingers, writes the decks below into $SIGNOFF_DIR and runs them two at a time.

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

The transistors fall in the groups input pair, stage-one loads, common-mode loads (the diode-connected and cross-coupled pfets, 1.16 nV/rtHz at tt), stage-one tail, stage two, loop one, loop two and test mux. noise_nv is the input-referred noise of the bare OTA at 1 MHz, as in the noise row. loop_noise_nv adds the thermal noise of Rin and Rf at the summing junctions and refers the sum to the input of the gain-2 loop.

Results
-------

The figures below come from ``signoff sim signoff/herdcm.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`` on the extracted core. The row model_ugf holds at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - UGF model (MHz)
     - UGF transistors (MHz)
     - ugf_error_pct
     - gain model / transistors (dB)
     - pm_deg
     - offset_mv
     - noise_nv
     - cm_error_mv
     - hd3_dbc
   * - tt
     - 58.20
     - 59.15
     - 1.62
     - 67.45 / 67.45
     - 65.5
     - 2.00
     - 13.3
     - 1.18
     - -88.4
   * - ss_hot
     - 45.52
     - 46.13
     - 1.32
     - 67.58 / 67.58
     - 68.3
     - 2.00
     - 17.4
     - 1.45
     - -91.0
   * - ss_cold
     - 63.10
     - 64.04
     - 1.47
     - 68.20 / 68.20
     - 66.4
     - 2.01
     - 10.9
     - 3.50
     - -83.5
   * - ff_cold
     - 74.13
     - 75.61
     - 1.95
     - 67.01 / 67.01
     - 63.3
     - 2.00
     - 10.5
     - 0.73
     - -93.4
   * - ff_hot
     - 54.06
     - 54.98
     - 1.68
     - 65.83 / 65.83
     - 66.1
     - 1.99
     - 17.0
     - 0.73
     - -97.0

The model's phase margin at ff_cold is 63.3 deg, against 61.4 deg for pm_differential from ``signoff sim signoff/herdcm.toml loop_diff --corner ff_cold``. The offset sigma is set by the pair's threshold mismatch, and the other terms are small. The common-mode error is the systematic part only, without mismatch, and covers the mirror outputs of loop two alone. The output_cm bench reads 2.25 mV at tt with code 00 (``signoff sim signoff/herdcm.toml output_cm --corner tt``).

HD3 records
-----------

The records in this section come from ``make model_records`` on the core with its common-mode load and loop two's Miller resistor. It also runs the transistors in the gain-2 loop at tt for several amplitudes and frequencies (model/benches/spectrum.sp, 2 us to settle, then 8 periods, or 32 for the long spectrum) and takes the harmonics over whole periods. It writes doc/hd3.csv with the model over 0.4 to 1.6 Vpp and 0.5 to 10 MHz, doc/model_corners.csv with the table above and doc/hd3.png.

.. list-table::
   :header-rows: 1

   * - output (Vpp)
     - frequency (MHz)
     - model (dBc)
     - transistors (dBc)
   * - 1.2
     - 1
     - -97.5
     - -93.8
   * - 1.2
     - 2
     - -88.4
     - -90.0 (32 periods)
   * - 1.2
     - 5
     - -58.1
     - -58.5
   * - 0.6
     - 2
     - -100.5
     - -99.0
   * - 1.6
     - 2
     - -83.4
     - -89.2

.. image:: hd3.png

The stretch row hd3 (at most -60 dBc for 1.2 Vpp at 2 MHz) holds at every corner, at -83.5 dBc or lower in the run of the results table. The model tracks the transistors within 4 dB at 1.2 Vpp and below, and reads 6 dB high at 1.6 Vpp, where terms above the cubic matter. At 5 MHz the pair term takes HD3 to -58 dBc, and the model puts the -60 dBc crossing at 4.7 MHz for 1.2 Vpp.

Planted fault
-------------

The fault miller_quarter (tests/faults/miller_quarter.patch) draws both Miller capacitors at 10 x 10 um in cells/ota.spice and layout/ota.tcl, and is rebuilt with ``make layout``. On the faulted copy the model's ugf_mhz rises from 58.2 to 90.9 MHz and its pm_deg falls from 65.5 to 30.3 deg at tt, while ugf_error_pct stays at 1.7 % (``signoff sim signoff/herdcm.toml model --corner tt,ff_cold`` on the faulted copy). The row pm_differential, which the fault entry names, reads 22.7 to 31.9 deg at the five corners and four codes in the faults check of ``signoff run signoff/herdcm.toml``.

Model
=====

The Python model of herdcm (model/herdcm.py) treats the amplifier as its differential half circuit. Two gain nodes, the first-stage output (node 1) and the output (node 2), are joined by the Miller branch, Cgd of stage two in parallel with Cc in series with Rz. The gain-2 network loads the output and closes the loop. Every parameter is taken per corner from block benches run on the netlist that Magic extracts from the layout, so wiring capacitance and the corner's resistor and capacitor values are included.

Equations
---------

With G1 = go1 + sC1, G2 = go2 + sC2 and Y = sCgd + sCc / (1 + sRzCc), the node equations give the open-loop gain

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
     - go1 go2 / (go2 (C1 + Cm) + go1 (C2 + Cm) + gm2 Cm), with Cm = Cc + Cgd
   * - unity-gain estimate
     - gm1 / Cm
   * - second pole
     - gm2 Cm / (C1 C2 + Cm (C1 + C2))
   * - nulling zero
     - 1 / (Cc (Rz - 1/gm2)), in the left half plane for Rz above 1/gm2
   * - feedback factor
     - (1/Rf) / (1/Rin + 1/Rf + sCin)
   * - closed-loop gain
     - (Rf / Rin) T / (1 + T), with T = beta A
   * - offset sigma
     - sqrt(2) times the root sum of the pair's threshold sigma, the loads' referred by gm3/gm1, and stage two's referred by the first-stage gain
   * - output common-mode error
     - the current by which loop two's mirror outputs disagree at CTL2, from their drain voltages and output conductances, over the split pairs' transconductance
   * - HD3
     - stage two and the input pair added as phasors, see below

The second pole sits close to the crossover at every corner (42 to 59 MHz against 42 to 69 MHz), so the estimate gm1/Cm is 37 to 51 % high and the exact expression is needed. The threshold sigma of each device comes from the kit's Pelgrom coefficients and the summed finger area in the netlist.

HD3 is the sum of two terms. The static cubic of the amplifier, measured in the loop at DC, comes from stage two, because the input pair sees well under a millivolt there. It is taken as a current go2 a3 Vo^3 / (4 a1^3) at the output, whose third harmonic sees the closed loop's output impedance Zout / (1 + T) at 3f. The input pair's own cubic acts on the error that the loop leaves at f, Vo / A(f), and its third harmonic reaches the output through A / (1 + T) at 3f. Above about 2 MHz the pair term dominates, and near 1.5 MHz the two cancel.

Block benches
-------------

The model bench is the command bench model in signoff/herdcm.toml (``python3 model/bench.py``). It finds the devices of each role in $SIGNOFF_NETLIST by their terminals, sums their fingers, writes the decks below into $SIGNOFF_DIR and runs them two at a time.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - deck
     - gives
   * - stages.sp
     - the operating point of the gain-2 loop opened at the gates as in the open_loop bench, with gm, gds and the charge capacitances of every finger of both stages, and the transistors' open-loop AC for the model_ugf row
   * - devices.sp
     - one resistor and one MIM capacitor of each size in the netlist at the corner, and the 4kTR check
   * - noise.sp
     - .noise at 1 MHz with each device's share, loop opened at the gates as in the noise bench
   * - transfer.sp
     - the static transfer of the loop from a slow ramp, for the cubic
   * - pair.sp
     - the input pair alone at its operating point, swept over +-100 mV, for its cubic

Node capacitance is the sum of the device terminal capacitances (the intrinsic part, the junction and the overlap), the MIM capacitors at the node and the extracted wiring capacitance. A capacitor between the two halves counts twice to ground. The tap string of loop two is compensated, so it loads the output with 324 kOhm in parallel with its two capacitors in series.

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
   * - loop-one loads
     - the 629 kOhm loads from VO1P and VO1N to REF1, the largest resistor share (0.50 nV/rtHz at tt)
   * - loop-one resistors
     - the compensation resistor at CTL1
   * - loop-two resistors
     - the tap string and the REF2 divider
   * - gain-2 network
     - Rin and Rf, which load the outputs while the loop is opened at the gates
   * - test mux resistors
     - the isolation resistors of the test bus

noise_nv is the input-referred noise of the bare OTA at 1 MHz, as in the noise row. loop_noise_nv adds the thermal noise of Rin and Rf at the summing junctions and refers the sum to the input of the gain-2 loop.

Results
-------

The figures below come from ``make model_records``, which runs ``signoff sim signoff/herdcm.toml model --corner C`` at each corner on the extracted core. The row model_ugf holds at every corner.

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
     - 53.86
     - 54.72
     - 1.57
     - 64.10 / 64.10
     - 58.0
     - 2.03
     - 13.3
     - 0.14
     - -88.2
   * - ss_hot
     - 42.46
     - 42.99
     - 1.25
     - 64.15 / 64.15
     - 61.4
     - 2.03
     - 17.4
     - 0.24
     - -90.4
   * - ss_cold
     - 57.59
     - 58.36
     - 1.32
     - 65.70 / 65.69
     - 58.8
     - 2.04
     - 10.9
     - 1.64
     - -83.4
   * - ff_cold
     - 68.54
     - 69.86
     - 1.89
     - 63.67 / 63.67
     - 55.7
     - 2.03
     - 10.5
     - 0.18
     - -93.0
   * - ff_hot
     - 51.29
     - 52.14
     - 1.64
     - 61.64 / 61.64
     - 59.7
     - 2.02
     - 17.0
     - 1.83
     - -96.2

The model's phase margin at ff_cold is 55.7 deg, against 53.9 deg for pm_differential in ``signoff run signoff/herdcm.toml`` (herdcm datasheet, Electrical characteristics). Its offset sigma (2.03 mV at tt) equals the offset_sigma row of that run, because the pair's threshold mismatch dominates and the other terms are small. The common-mode error is the systematic part only, without mismatch, and the output_cm rows read up to 1.49 mV in that run.

HD3 records
-----------

``make model_records`` also runs the transistors in the gain-2 loop at tt for several amplitudes and frequencies (model/benches/spectrum.sp, 2 us to settle, then 8 periods, or 32 for the long spectrum) and takes the harmonics over whole periods. It writes doc/hd3.csv with the model over 0.4 to 1.6 Vpp and 0.5 to 10 MHz, doc/model_corners.csv with the table above and doc/hd3.png.

.. list-table::
   :header-rows: 1

   * - output (Vpp)
     - frequency (MHz)
     - model (dBc)
     - transistors (dBc)
   * - 1.2
     - 1
     - -97.8
     - -94.1
   * - 1.2
     - 2
     - -88.2
     - -89.9 (32 periods)
   * - 1.2
     - 5
     - -57.9
     - -58.4
   * - 0.6
     - 2
     - -100.3
     - -99.4
   * - 1.6
     - 2
     - -83.2
     - -89.1

.. image:: hd3.png

The stretch row hd3 (at most -60 dBc for 1.2 Vpp at 2 MHz) holds at every corner, at -83.4 dBc or lower. The model tracks the transistors within 4 dB at 1.2 Vpp and below, and reads 6 dB high at 1.6 Vpp, where terms above the cubic matter. Harmonics 4 to 10 of the long spectrum sit near -106 dBc, which is the floor of the transient. At 5 MHz the pair term takes HD3 to -58 dBc, and the model puts the -60 dBc crossing at 4.7 MHz for 1.2 Vpp.

Planted fault
-------------

The fault miller_quarter (tests/faults/miller_quarter.patch) draws both Miller capacitors at 10 x 10 um in cells/ota.spice and layout/ota.tcl, and is rebuilt with ``make layout``. On the faulted copy the model's ugf_mhz rises from 53.9 to 72.7 MHz and its pm_deg falls from 58.0 to 15.3 deg at tt, while ugf_error_pct stays at 1.9 %. The row pm_differential, which the fault entry names, reads 9.1 to 17.0 deg at the five corners with code 00 (``signoff sim signoff/herdcm.toml loop_diff --corner C --at code=0`` on the faulted copy).

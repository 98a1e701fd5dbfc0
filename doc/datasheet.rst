herdcm
======

Fully differential two-stage OTA with dual-loop common-mode feedback, SKY130

Description
-----------

herdcm is a fully differential two-stage Miller OTA for the active-RC channel filters and ADC drivers of a low-IF receiver. It is specified in a gain-of-2 loop (20 kOhm input resistors, 40 kOhm feedback resistors, 1 pF on each output) and holds at least 60 dB of differential gain and 40 MHz of unity-gain frequency from 1.62 to 1.98 V and from -40 to 125 C, and draws 1.4 mW from a 1.8 V supply (extracted core, see the electrical characteristics).

The first stage is an nfet_01v8_lvt pair with pfet loads, and the second stage is a pfet common-source device on each side with an nfet sink. Each first-stage output also carries a diode-connected pfet and a cross-coupled pfet, each with a resistor in its source, which load the common mode and leave the difference nearly unloaded, so the first stage keeps its gain while its common mode stays well damped. Each side is compensated by a MIM capacitor (0.82 pF) in series with a res_high_po nulling resistor. Two common-mode loops hold the two stages. Loop one senses the first-stage outputs with a split pair and drives the first-stage loads (CTL1), so that the first stage sits at REF1, the gate voltage that a diode-connected replica of the second stage needs for its current. Loop two senses the outputs through a compensated resistive tap string and drives the second-stage sinks (CTL2), so that the outputs sit at VDD/2 from a res_high_po divider. Its split pairs have resistors in their sources and its Miller capacitors to the outputs a resistor in series, which keep its loop gain free of a phase dip below the crossover and rolling off above it. A transmission-gate mux with a static CMOS decode puts CTL1, REF1 or CTL2 on an analog test bus (ATB) for production test.

A second bandwidth setting serves a wider channel, whose filter keeps its resistors and halves its capacitors. With WIDE high, stage two, its sinks and both halves of the replica take twice their current at their own density, the stage-one tail takes 1.46 times its current, and each Miller network changes from 0.84 pF with about 850 Ohm to 0.74 pF with about 2.5 kOhm, which brings the nulling zero near the wide crossover. Every switched current finger is switched at its gate, never in its source or drain, so no switch carries DC and the current ratio is set by the drawn fingers alone. REF1 and CTL2 keep their levels in both settings, both loops and their compensation are the same, and the test bus reads the same nodes. The unity-gain frequency rises 1.7 to 1.8 times for 1.8 times the power.

.. code-block:: text

                   IBIAS (20 uA)
                     |
              [bias diode] --+----------------+------------------+
                     |       |                |                  |
    INP --+--[stage 1: LVT pair, pfet loads]--VO1P/VO1N--[stage 2: pfet CS, nfet sinks]--+-- OUTP
    INN --+         ^ CTL1                 |              ^ CTL2      Cc + Rz            +-- OUTN
                    |                      v              |                              |
              CTL1 [loop one: split pair, 1:1 mirror OTA] <-- REF1 [replica pfet]        |
              CTL2 [loop two: split pair, 1:1 mirror OTA] <-- taps of OUTP, OUTN --------+
                                             ^ REF2 (res_high_po divider)
    CTL1, REF1, CTL2 --[R_iso]--[transmission gates]-- ATB
    TEST1, TEST0 --[decode]--^

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Pin
     - Type
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, ground
   * - INP, INN
     - analog input
     - gates of the input pair
   * - OUTP, OUTN
     - analog output
     - differential output, OUTP follows INP, common mode held at VDD/2
   * - IBIAS
     - analog input
     - 20 uA bias current, sunk by an nfet_01v8 diode
   * - WIDE
     - digital input
     - bandwidth setting, CMOS levels at VDD: low for the specified channel, high for the wide channel. A weak pull-down (two 0.42/6 um nfets in series) selects the specified channel when the pin is open
   * - TEST1, TEST0
     - digital input
     - test code, CMOS levels at VDD (table under Test bus)
   * - ATB
     - analog output
     - test bus, high impedance with code 00

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Bias current into IBIAS. Every characteristic is taken at exactly 20 uA, no tolerance of the bias is characterised, and the unity-gain frequency falls with a lower bias.
     -
     - 20
     -
     - uA
   * - Input resistors, feedback resistors
     -
     - 20, 40
     -
     - kOhm
   * - Load capacitance on each output
     -
     - 1
     -
     - pF
   * - Input common mode of the loop's sources
     - VDD/2 - 0.1
     - VDD/2
     - VDD/2 + 0.1
     - V
   * - WIDE changed while running, settled after
     -
     -
     - 5
     - us
   * - Differential output swing
     -
     -
     - 1.2
     - Vpp
   * - Test bus load
     -
     - 20
     -
     - pF

Input common-mode range
-----------------------

The rows hold with the sources of the gain-2 network at a common mode of VDD/2 plus or minus 100 mV in both settings, which puts the OTA's own inputs within VDD/2 plus or minus 67 mV. Above that range the loops keep their margins: a schematic sweep of loop_diff, loop_cm1 and loop_cm2 (``signoff sim --schematic``, code 00, at ss_cold, ss_hot, ff_cold and ff_hot) read at least 63.1 deg at the crossover, 56.9 deg in band and 11.9 dB of gain margin at VDD/2 + 300 mV in either setting. Below it the stage-one tail leaves saturation at the slow corners, the first stage then passes the input common mode, and the common-mode loops lose their margin. The same sweep at VDD/2 - 150 mV held in the specified setting (loop two 39.5 deg in band at ss_cold) but not in the wide one, where loop two's opened loop had an unstable pole at ss_cold. At VDD/2 - 200 mV neither setting held at ss_cold. The circuit itself stays stable there and recovers. The cm_step bench steps the sources' common mode 300 mV up and back, then 300 mV down and back, and the output common mode is back within 20 mV of VDD/2 2 us after every step at every corner in both settings (row cm_step_settle, at most 2.95 mV). The step down to VDD/2 - 300 mV kicks it furthest, 88 mV in the specified setting and 202 mV in the wide one at ss_cold (``signoff sim signoff/herdcm.toml cm_step`` on the extracted core of 2026-12-25, before it was re-placed for the macro).

Electrical characteristics
--------------------------

The table below holds every row of ``signoff run`` of signoff/herdcm.toml, herdcm_core.toml, herdcm_macro.toml and test_mux.toml as they were run in the work tree on 2026-12-26 on the design of this release. Minimum and maximum are taken over the five corners (tt at 1.8 V and 27 C, ss at 1.62 V and 125 C or -40 C, ff at 1.98 V and -40 C or 125 C, with the passives' corner following the transistors'), over every test code and over the input common-mode range where the row asks for them. Typical is the tt value with code 00. The columns headed wide hold the own rows of the wide setting, with WIDE high. The netlist column says whether a figure comes from the model or from the netlists extracted from the layouts of herdcm_core and test_mux (capacitance only), or of the whole macro. The run column names the configuration of the ``signoff run`` that made the figure.

.. include:: characteristics.rst

Typical characteristics
-----------------------

The curves below are drawn by scripts/plot_datasheet.py (``make datasheet_plots``) from the bench outputs of the same ``signoff run signoff/herdcm.toml``, with herdcm_core extracted, and the HD3 curve by model/records.py (``make model_records``). Each picture names the run that made it in its footer.

.. figure:: open_loop.png

   Open-loop differential gain and phase at the five corners, the loop opened at the gates with the gain-2 network as load.

.. figure:: loop_gain.png

   Loop gain of the differential loop and of both common-mode loops with code 00 at tt, at the corner of least phase margin at the crossover and at the corner of least in-band margin (the least phase margin wherever the loop gain exceeds 1). Each label gives both margins.

.. figure:: open_loop_wide.png

   Open-loop differential gain and phase in the wide setting, as above.

.. figure:: loop_gain_wide.png

   Loop gains in the wide setting, as above.

.. figure:: output_cm.png

   Output common mode less VDD/2 against the shift of the input common mode, with the outputs at rest and held 0.6 V apart.

.. figure:: step.png

   Response to a 0.2 V differential step in the gain-2 loop.

.. figure:: noise.png

   Input-referred noise density of the OTA from .noise, the loop opened at the gates.

.. figure:: hd3.png

   HD3 in the gain-2 loop from the model, against output amplitude and frequency, with transistor spectra at tt.

Test bus
--------

TEST1 and TEST0 select one node at a time through a 95 kOhm res_high_po isolation resistor and a transmission gate. The resistor sits on the node side, so the 20 pF bus never loads a loop node directly. A bus that the tester has parked at a rail charges to the selected node with a time constant near 2 us. The outputs leave VDD/2 for a short time while the bus draws current from the node, and the recovery time below is measured until both outputs stay within 20 mV of VDD/2. With code 00 every gate is off, and the bus stays where the tester parked it.

The times and errors below come from the test_bus bench in ``signoff run signoff/herdcm.toml`` of 2026-12-26 (extracted core and mux), and the levels from the same bench in the run of 2026-12-25, before the core was re-placed and the mux drawn. Settling is the time after the code is applied until ATB stays within 5 mV of the node, with the bus parked at either rail, and the range is taken over the five corners.

.. list-table::
   :header-rows: 1
   :widths: 8 14 12 16 16 16 18

   * - Code
     - Node
     - Level at tt (V)
     - Level over corners (V)
     - Settling at tt, worst (us)
     - Recovery at tt, worst (us)
     - Worst error at 20 us (mV)
   * - 00
     - none
     - 
     - 
     - 
     - 
     - 1.02 drift (ff_hot)
   * - 01
     - CTL1
     - 0.605
     - 0.329 to 0.926
     - 10.6, 12.2 (ss_hot)
     - 0.09, 0.13 (ss_hot)
     - 0.20 (tt)
   * - 10
     - REF1
     - 0.948
     - 0.597 to 1.364
     - 10.9, 12.3 (ss_hot)
     - 0.03, 0.06 (ff_hot)
     - 0.29 (ss_cold)
   * - 11
     - CTL2
     - 0.784
     - 0.754 to 0.816
     - 10.4, 15.2 (ss_cold)
     - 4.10, 4.73 (ss_hot)
     - 0.58 (ss_cold)

In the wide setting REF1 and CTL2 read as in the specified setting (0.948 and 0.785 V at tt), because the replica and the sinks switch in fingers at their own density. CTL1 sits lower (0.559 V at tt, 0.290 to 0.871 V over the corners), because the first-stage loads carry the larger tail current. The worst error at 20 us is 0.59 mV (code 11, ss_cold), the largest output excursion 251 mV (code 11, ff_hot) and the longest recovery 4.74 us (code 11, ss_hot), from the run of 2026-12-26.

Code 11 disturbs the outputs most, because the bus draws its charge from CTL2 and so from the sinks of stage two. The largest output excursion is 254 mV (ff_hot), and the outputs are back within 20 mV of VDD/2 after at most 4.73 us (ss_hot). Loop two's degenerated split pairs need a larger output error than before to deliver the bus current, so code 11 moves the outputs further and for longer than it did with undegenerated pairs (107 mV and 1.98 us). The transmission gates' pfets are 0.5 um long, so the off gates leak at most a few nanoamperes at 125 C. The nfets carry the mid-rail levels at ss and -40 C, where the long pfets are off.

Offset and common mode under mismatch
-------------------------------------

Mismatch runs use the kit's mismatch models with fixed seeds at the typical corner, and the unity-gain frequency at ss_hot in both settings. The input pair is a common-centroid array of 20/1 um nfet_01v8_lvt devices.

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 12 12 10

   * - Parameter
     - Corner, samples
     - Mean
     - Mean - 3 sigma
     - Mean + 3 sigma
     - Unit
   * - Input-referred offset, sigma
     - tt, 50
     - 
     - 
     - 1.98 (sigma)
     - mV
   * - Output common mode less VDD/2
     - tt, 30
     - 2.52
     - -7.40
     - 12.44
     - mV
   * - Output common mode less VDD/2, outputs 0.6 V apart
     - tt, 30
     - 2.40
     - -7.62
     - 12.42
     - mV
   * - Supply power
     - tt, 30
     - 1.37
     - 1.29
     - 1.46
     - mW
   * - Unity-gain frequency
     - ss_hot, 30
     - 48.2
     - 46.4
     - 50.0
     - MHz
   * - Unity-gain frequency, wide setting
     - ss_hot, 30
     - 87.2
     - 83.3
     - 91.0
     - MHz
   * - Least in-band phase margin of loop two
     - ss_cold, VDD/2 - 100 mV, 30
     - 
     - 68.8 (least)
     - 
     - deg

The figures come from ``signoff run signoff/herdcm.toml`` of 2026-12-26 on the extracted core and mux. The common-mode spread is set by loop one's split pairs and loop two's, whose offsets move the first-stage and output common modes, and it is wider than with undegenerated loop-two pairs, which held it within -5.3 to 7.1 mV. No trim is provided.

Model
-----

The Python model (model/herdcm.py) takes its parameters at each corner and in each setting from block benches run on the extracted core, and gives gain, poles and zero, phase margin, offset, output common-mode error, noise and HD3. Its unity-gain frequency is compared with the transistors' open-loop AC in the same command (row model_ugf), and HD3 comes from the model alone. The equations, the block benches and the records are described in the Model document.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 14 10 12 14 14

   * - Corner
     - Setting
     - Model UGF (MHz)
     - Transistor UGF (MHz)
     - Error (%)
     - Model gain (dB)
     - Model phase margin (deg)
     - Model HD3 (dBc)
   * - tt
     - specified
     - 61.0
     - 62.1
     - 1.74
     - 67.4
     - 68.4
     - -87.8
   * - tt
     - wide
     - 109.0
     - 107.5
     - 1.34
     - 67.6
     - 70.9
     - -92.4
   * - ss_hot
     - specified
     - 47.7
     - 48.4
     - 1.51
     - 67.6
     - 71.2
     - -90.1
   * - ss_hot
     - wide
     - 91.5
     - 88.1
     - 3.90
     - 67.5
     - 74.5
     - -80.5
   * - ss_cold
     - specified
     - 64.2
     - 65.3
     - 1.71
     - 68.2
     - 68.0
     - -82.8
   * - ss_cold
     - wide
     - 135.0
     - 133.9
     - 0.82
     - 68.5
     - 72.9
     - -97.2
   * - ff_cold
     - specified
     - 74.1
     - 75.5
     - 1.88
     - 67.0
     - 64.5
     - -92.8
   * - ff_cold
     - wide
     - 131.5
     - 131.4
     - 0.13
     - 67.3
     - 67.9
     - -95.3
   * - ff_hot
     - specified
     - 52.7
     - 53.5
     - 1.44
     - 65.8
     - 66.4
     - -96.4
   * - ff_hot
     - wide
     - 87.7
     - 86.4
     - 1.43
     - 65.5
     - 70.6
     - -88.2

The figures come from the model bench in ``signoff run signoff/herdcm.toml`` of 2026-12-25, run in each setting on the extracted core before it was re-placed for the macro. The rows model_ugf and model_ugf_wide of the run of 2026-12-26, on the re-placed core, are in the table of characteristics. The model's output common-mode error is the systematic part only. At 1.2 Vpp the transistors themselves reach -58.5 dBc at 5 MHz in the specified setting, so -60 dBc holds up to about 4.7 MHz (Model document, HD3 records).

Test decode
-----------

The decode is also written as synthesisable SystemVerilog (rtl/herdcm_decode.sv) with the same function as the transistor decode in the test mux. Its testbench in Icarus and its run through the stock OpenROAD flow for sky130hd are in the table of electrical characteristics (rows decode_bench, decode_reset, flow_slack and flow_violations).

Layout
------

herdcm is one drawn macro of 254.1 by 176.2 um (44,777 um2 in ``signoff run signoff/herdcm_macro.toml``), delivered as build/layout/herdcm.gds with its abstract build/layout/herdcm.lef and the Verilog view verilog/herdcm.v. ``make layout`` builds the GDS and the abstract, which Magic writes from the built layout. The OTA lies in a north row over a channel of metal3 tracks, and loop two and loop one lie upside down in a south row under it, loop one turned so that its CTL1 pin comes under the OTA's PGATE pin, so every block's pins face the channel. The test mux sits in a room at the south east corner, under the tracks of CTL1, REF1 and CTL2, which run through to the east edge. CTL1 is joined to PGATE and CTL2 to NGATE on metal4 beside the OTA's PGATE and NGATE stubs, and each loop's control line runs beside its joint partner or a quiet line, never beside a line that a loop senses.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Block
     - Size (um)
     - Floorplan
   * - OTA
     - 238.7 by 60.8
     - Stage two in one row with the replica beside it and the Miller capacitors over it, the setting switches with the Miller switches and zero resistors in a row under it, and the nfet row (mirror group, tail, input pair and sinks) along the channel.
   * - Loop one
     - 126.2 by 91.7
     - The compensation capacitor as one 4 by 3 array of MIM units over the split pairs, mirrors and tails, with XCMP, XCMN and the pins in a strip beside it.
   * - Loop two
     - 79.9 by 86.3
     - A band of tracks across the block, the capacitors over the transistor rows on either side of it, and the divider and tap string in a column beside the pins.
   * - Test mux
     - 38.5 by 36.6
     - The decode's nfet and pfet rows, three alike switches in one orientation with each pfet beside its nfet, and the isolation resistors as snakes.

The input pair is a two-row common-centroid array with dummies, and the replica sits beside the stage-two pfets. The common-mode load's four pfets share one row in one orientation, the cross-coupled pair interdigitated between the two diodes, and their four source resistors are one group of equal segments. Loop one's split pairs are interdigitated with their partners. Loop two's split pairs form a cross quad over two rows, with their four source resistors as one group of equal segments beside it. The fingers that the wide setting switches in share the gencell of their fixed device, spread among its fingers or alternating with them. Every MIM capacitor lies over wiring on metal2 or below only. The macro, the core and the mux each pass DRC (KLayout's deck and Magic's full rules) and LVS in their own ``signoff run``.

.. figure:: layout.png

   herdcm as drawn, each block outlined.

Pin positions
~~~~~~~~~~~~~

.. include:: pins.rst

The core's ports leave on metal3 at the west edge and the mux's code and bus pins on metal3 at the south edge. VDD and VSS are 3 um tracks, sized for 2 mA, above the 1.5 mA that the wide setting draws at ff_hot (2.94 mW at 1.98 V), at a tenth of the 6.8 mA/um of average DC current that the kit's technology LEF (sky130_fd_sc_hd__nom.tlef) allows in met3 at Tj = 90 C, so the supplies keep a margin at the 125 C corners, where the allowed density is lower.

Notes
-----

Every figure of the specification's table is met, and so is every own row of the project in both settings but two, among them the DC gain margin of 63 dB, the in-band phase margin, gain margin and roll-off of every loop, and the power budget of 1.4 mW at tt. The wide setting meets 80 MHz at every corner and at 3 sigma of 30 mismatch samples at ss_hot. On the core as re-placed for the macro, loop one misses 50 deg in the wide setting at ss_cold by 0.1 deg with the input common mode at VDD/2 - 100 mV and by 0.3 deg in the integrator network, and both rows are open. In the wide setting loop one's tails keep 14.3 mV of VDS - VDSAT at ss_cold, 0.2 mV less than in the specified setting (design review, W-9).

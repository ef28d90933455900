Control loop worksheet
======================

Every output of dcamp (both sides of each of the three stages) has its own control loop. The output is sensed through a poly resistor Rs into a symmetrical current-mirror OTA, which compares it with vcm and charges an integrating MIM capacitor Cint tied to vdd. That node is the gate of the stage's PMOS load. A rising output raises the load gate and lowers the load current, so the loop is negative. At RF the gate is held by Cint, and the load acts as a current source.

``make size`` sizes the loop and the bias cell with the stages (``sizer/loops.tcl``, "Optimiser and design point", section Loop sizing), and the netlist writer draws them as the cells ``dcamp_loop`` and ``dcamp_ref``. This note checks the sized loop with closed-form formulas of its own against the loop-gain, ac, loss and dc benches, and against the tool's figures.

Loop
----

.. list-table:: Devices of one loop (``dcamp_loop``)
   :header-rows: 1

   * - Instance
     - Device
     - Size (um)
     - Function
   * - XRS
     - rhigh
     - 0.5 x 17
     - Rs, from the stage output to the sensing input
   * - XMS, XMR
     - sg13_lv_nmos
     - 2 / 6
     - input pair (sense and vcm)
   * - XMT
     - sg13_lv_nmos
     - 1 / 4
     - tail, a copy of the tail diode in ``dcamp_ref``
   * - XMPU, XMPD, XMPO, XMPC
     - sg13_lv_pmos
     - 3 / 1.5
     - PMOS mirrors, 1:1
   * - XMNC, XMNO
     - sg13_lv_nmos
     - 1 / 8
     - NMOS mirror, 1:1
   * - XCI
     - cap_cmim
     - 29 x 29
     - Cint, 1.266 pF at tt (1.392 pF at ss_hot, 1.140 pF at ff_cold)

The sensed current of XMS reaches the drive node through one PMOS mirror. The current of XMR goes through the second PMOS mirror and the NMOS mirror, so half of the signal sees one mirror pole and half sees two. The OTA's transconductance is that of one input device, and its output swings to within about 0.15 V of either rail, which the load gates need (0.309 V at ss_hot and 0.678 V at ff_cold in the worksheet).

The OTAs are biased from ``ibias`` (20 uA). It enters a 1:1 NMOS reference (2/4) whose copy pulls from the PMOS up-mirror's diode (one 4/1 unit). One 0.3/1 PMOS feed for each diode unit, here one, drives a tail diode of 32 units of 1/4, and each OTA tail is one more such unit. By W/L ratios the feed carries 1.5 uA and each tail 46.88 nA, so each input device carries 23.44 nA.

The hand loop of the previous work (input pair 2/3.7, PMOS mirrors 4/1.85, NMOS mirror 0.2/8, Cint of 28 um plates) was reached in scratch simulation and missed the 3.3 mV offset budget. The tool's sizing replaced it.

Worksheet
---------

``doc/loop_worksheet.tcl`` computes the loop from closed-form formulas, the sizes and the device tables alone (``make tables`` builds them), with no simulation. It runs in plain tclsh:

.. code-block:: sh

   tclsh doc/loop_worksheet.tcl [-tables build/tables] [-sizes design/dcamp.sizes] [-corners "tt ss_hot ff_cold"]

The steps at each corner are:

- The tail current from the W/L ratios of the bias chain, and half of it in each input device.
- The slope factor n from the deepest weak inversion of the PMOS table at L = 1 um (1.231 at tt). The NMOS table starts at Vgs = 0.2 V, which at L = 1 um is already near moderate inversion, so both devices take the PMOS figure.
- gm/Id of each OTA device from the L = 1 um table at its own current per square (Id L / W), or 1 / (n Vt) when that current lies below the table. The input pair and the PMOS mirrors are in weak inversion, and the 1/8 NMOS mirror is in moderate inversion (26.3/V against the input's 31.4/V at tt).
- gm_ota = Id / (n Vt) of one input device, and f_ota = gm_ota / (2 pi Cint), with Cint from the kit's cap_cmim figures at the corner.
- The stage's DC gain gm_p r_out, with the PMOS load and the NMOS input at the design density, the input at Vgs = Vds = vcm and the load at \|Vds\| = vdd - vcm, as the gain model biases them.
- The loop's unity-gain frequency gm_p r_out f_ota.
- Each mirror pole as gm / C of its node. A gate takes (n - 1) / n of the oxide capacitance under it (the kit's toxo with the corner's factor) and the edge capacitance of both sides, and every drain on the node adds its own capacitance, both edge figures taken from the lowest row of the L = 1 um table. The pole of Rs with the sensing gate and half of Rs's own body is added. The phase margin is 90 degrees less the lag of the PMOS mirror pole, of the NMOS mirror's pole and zero pair (the zero at twice the pole), and of the Rs pole.
- Each stage's gain at 10 kHz as (gm_n / gm_p)(10 kHz / f_ota), and the chain's gain as their product. The input divider is 1 at 10 kHz.
- The loss at 1.9 GHz of each stage output, against the node's own admittance (the stage's gds, its drains and neutraliser, and the next stage's gates with their Miller terms at the gain model's stage gains). Rs puts half of its body on the node (0.86 fF), and the load gate held only by Cint puts a conductance gm_p Cgd / Cint across it.
- The offset sigma of one OTA from the kit's mismatch figures (3.9 and 2.2 mV um for Vth, with the mobility, width and length terms), reusing ``sizer/spread.tcl``. Each pair is weighted by its gm/Id against the input pair's.

Rs is 55.4 kohm at tt, above the 50 kohm of the architecture, because the kit's rhigh model takes the body 80 nm narrower than drawn (1360 ohm a square over 17 by 0.42 um) and adds 160 ohm of head at each end. With rsh of 1700 ohm and -2300 ppm/K it is 60.4 kohm at ss_hot, and with 1020 ohm at -40 C it is 48.4 kohm.

Worksheet and tool
~~~~~~~~~~~~~~~~~~

The tool's loop sizing uses the same formulas, shared with the worksheet, with three differences:

- The worksheet takes the OTA tail from the W/L ratios (46.88 nA). The tool takes it from an operating point of the bias cell and one loop at each corner (63.1, 53.8 and 71.8 nA at tt, ss_hot and ff_cold).
- The worksheet keeps the weak-inversion gate, (n - 1) / n of the oxide, on every mirror and on the sensing gate. The tool takes each of these gates from the table's Cgg at the device's own current, which is larger in moderate inversion.
- For the loss the worksheet counts the near half of Rs and the gate hold gm_p Cgd / Cint. The tool's loops' term, which the gain model carries too, adds the far half of Rs with the OTA's input gate behind it, and divides the gate hold by Cint and the load's Cgg.

The worksheet stays free of simulation, so that it remains a hand check of the tool.

Results
-------

The worksheet figures come from ``tclsh doc/loop_worksheet.tcl`` and the tool's from ``make size``. The bench figures are on the schematic, from ``signoff run signoff/dcamp.toml``: the loop-gain bench's least margin and highest crossing of the six loops (``loopgain.pm_deg`` and ``loopgain.ugf_khz``), ``ac.gain_10k_db``, and the highest load gate of the dc bench (``dc.gate_high_v``, the lowest is within 8.2 mV of it). The loss is ``loss.loss_db`` wholly on the schematic, from ``signoff sim signoff/dcamp.toml loss --schematic --corner tt,ss_hot,ff_cold,sf,fs``. The output offset's sigma is from ``make mc N=200 SIM_JOBS=8``. The worksheet and the tool report the worst of the three stages, as the loop-gain bench does for the six loops.

.. list-table:: Worksheet, tool and benches at the design point
   :header-rows: 1

   * - Figure
     - tt worksheet
     - tt tool
     - tt bench
     - ss_hot worksheet
     - ss_hot tool
     - ss_hot bench
     - ff_cold worksheet
     - ff_cold tool
     - ff_cold bench
   * - tail current (nA)
     - 46.88
     - 63.1
     -
     - 46.88
     - 53.8
     -
     - 46.88
     - 71.8
     -
   * - gm_ota (uS)
     - 0.736
     - 0.992
     -
     - 0.610
     - 0.699
     -
     - 0.954
     - 1.291
     -
   * - f_ota (kHz)
     - 92.5
     -
     -
     - 69.7
     -
     -
     - 133.1
     -
     -
   * - load gate (V)
     - 0.499
     -
     - 0.503
     - 0.309
     -
     - 0.336
     - 0.678
     -
     - 0.676
   * - stage gm_p r_out
     - 6.60
     -
     -
     - 4.99
     -
     -
     - 7.86
     -
     -
   * - loop unity-gain frequency (kHz)
     - 610
     - 822
     - 763
     - 348
     - 399
     - 415
     - 1047
     - 1417
     - 1418
   * - PMOS mirror pole (MHz)
     - 2.89
     -
     -
     - 2.40
     -
     -
     - 3.65
     -
     -
   * - NMOS mirror pole (MHz)
     - 1.90
     -
     -
     - 1.59
     -
     -
     - 2.38
     -
     -
   * - Rs pole (MHz)
     - 76
     -
     -
     - 69
     -
     -
     - 86
     -
     -
   * - phase margin (deg)
     - 68.9
     - 68.2
     - 69.3
     - 75.4
     - 75.1
     - 75.7
     - 62.0
     - 63.3
     - 61.1
   * - stage gain at 10 kHz (dB)
     - -16.2
     -
     -
     - -13.2
     -
     -
     - -20.0
     -
     -
   * - chain gain at 10 kHz (dB)
     - -48.7
     - -56.4
     - -55.87
     - -39.5
     - -43.1
     - -43.32
     - -59.9
     - -67.7
     - -70.09
   * - loss from Rs (dB)
     - 0.17
     -
     -
     - 0.15
     -
     -
     - 0.17
     -
     -
   * - loss from the gate hold (dB)
     - 0.23
     -
     -
     - 0.21
     -
     -
     - 0.27
     -
     -
   * - loss at 1.9 GHz (dB)
     - 0.40
     - 0.64
     - 0.19
     - 0.36
     - 0.61
     - 0.33
     - 0.43
     - 0.68
     - 0.16
   * - offset sigma of one OTA (mV)
     - 3.05
     - 2.99
     -
     - 3.08
     - 3.05
     -
     - 3.01
     - 3.19
     -
   * - output offset sigma, 200 samples (mV)
     -
     -
     - 4.509
     -
     -
     - 4.536
     -
     -
     - 4.464

No bench prints the OTA's own currents or gm_ota, so those bench cells are empty.

The worksheet's phase margin is within 0.9 degrees of the bench at the three corners, and the tool's within 2.2 degrees. The tool reads ff_cold 2.2 degrees high, 63.3 against 61.1 degrees, which is why its limit is 63 degrees, and the bench keeps 1.1 degrees over the row's 60 there. The worksheet reads it 0.9 degrees high.

The tool's crossing is within 8 % of the bench's (4 % below at ss_hot, 8 % above at tt) and its gain at 10 kHz within 2.4 dB of the bench's, because it takes the tail from the bias run. The worksheet's crossing is 16 to 26 % below the bench's, and its gain at 10 kHz 3.8 to 10.2 dB above, because the tail it takes from the W/L ratios is low (see Bias current). The load gate agrees within 4 mV at tt and ff_cold. At ss_hot the bench's gate sits 27 mV above the worksheet's, because the block's bias cell runs the stages below their design current there ("dcamp on the schematic", section Results), while the worksheet biases them at the design density.

The loss agrees at ss_hot only. The bench gives 0.16 to 0.33 dB over the five corners, against 0.36 to 0.43 dB of the worksheet at its three and 0.61 to 0.68 dB of the tool at the five. At the hand loop of the previous work the worksheet's loss was close to the bench's. The tool's term is 1.9 to 4.2 times the bench's loss, so ``tests/loss.test`` (term-1), which holds that ratio between 0.8 and 2.0, fails at tt, ff_cold, sf and fs and is a listed miss in ``tests/known_misses``. The reason given there is that the loops hold every stage output about 5 mV above vcm, which raises the next stage's current and wins back part of the loss. The term itself agrees with a second simulation at the same operating point within 0.01 dB at tt (``tests/loss.test``, term-3), and the tool's excess over the bench is discussed in "Optimiser and design point", section Model against the block.

Bias current
------------

The OTAs carry more than the W/L ratios give, 1.35 times at tt, 1.15 times at ss_hot and 1.53 times at ff_cold by the bias run of ``make size``. Two steps of the chain cause it, and neither is in the device tables:

- The 0.3 um feed carries more than its W/L share of the 4 um diode unit it copies. This is the narrow-width effect of a device far narrower than the diode, and it moves with the corner.
- Each OTA tail has its drain at the common node, well above the tail diode's drain.

Both move the crossing in proportion to the current and the mirror poles with it, so the margin changes less, while the chain's gain at 10 kHz moves with the cube of the current. This is why the tool takes the tail from a bias run. A feed of several um, drawn as units of the up-mirror's own finger, would make the OTA current a true ratio of ibias.

Offset
------

The worksheet gives 3.05 mV of offset sigma for one OTA at tt, under the 3.3 mV that the architecture budgets for each OTA. The pairs contribute 1.60 mV (input), 1.42 mV each (PMOS mirrors) and 1.65 mV (NMOS mirror). The tool's sizing is bound by this budget, at 3.28 mV at ff_hot.

The dc bench's output offset is the difference of the two last-stage OTAs. Over 200 mismatch samples it has a sigma of 4.509 mV at tt, about 3.2 mV an OTA, and the row offset_3sigma over 40 samples reads -14.21 mV at its worst (ss_hot, mean less 3 sigma) against its 20 mV limit ("dcamp on the schematic").

Test
----

``tests/worksheet.test`` runs one ``signoff sim signoff/dcamp.toml loopgain ac --schematic --corner tt --samples 0 -j 2`` into ``build/worksheet_test`` (about 15 s) and holds the benches to the worksheet at tt. Each band allows for the bias offset above and is narrow enough to fail a crossing off by a factor of 2 in either direction, which is 18 dB of 10 kHz gain over three stages.

.. list-table:: Tolerances at tt
   :header-rows: 1

   * - Figure
     - Held to
     - At the design point
   * - loopgain.ugf_khz
     - 0.9 to 1.9 times the worksheet's
     - 1.25
   * - loopgain.pm_deg
     - within 10 degrees of the worksheet's
     - +0.4
   * - ac.gain_10k_db
     - 3 to 15 dB below the worksheet's product of stage gains
     - 7.2

The right column is formed from the figures of the table above. A loop of the wrong sense fails as well. With the OTA's inputs swapped in a scratch copy of the hand loop's cell, the loop-gain never crossed 1, so the bench's measure failed and the row was missing, and the test fails on a missing row. The bands must move if the bias chain is changed to carry its W/L current.

The same file tests the worksheet's own arithmetic, the hand rhigh against the kit's model at the three passive corners and half of its body's capacitance on each end, the choice of the highest crossing and least margin in either order, and the failures on a missing or garbled table, a garbled sizes file, sizes without loops or up-mirror units, and a bench value that is missing, garbled, doubled or taken from the layout.

Not run
-------

- The worksheet at sf, fs and the crossings. The tool's figures there are in "Optimiser and design point", and the loop-gain bench at sf and fs in "dcamp on the schematic".
- Anything after extraction, because the block is not drawn yet.

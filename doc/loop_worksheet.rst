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

The tool's loop sizing shares the worksheet's passives, offset and loss formulas, with these differences:

- The worksheet takes the OTA tail from the W/L ratios (46.88 nA). The tool takes it from an operating point of the bias cell and one loop at each corner (63.1, 53.8 and 71.8 nA at tt, ss_hot and ff_cold).
- The worksheet keeps the weak-inversion gate, (n - 1) / n of the oxide, on every mirror and on the sensing gate, and the phase model of two mirror poles and the NMOS mirror's zero. The tool takes every OTA figure from its own device run and adds the terms of "Phase margin and common mode in the tool" below.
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

The worksheet's phase margin is within 0.9 degrees of the bench at the three corners. The tool's columns are those of ``make size`` at ed8f490, whose phase model read ff_cold 2.2 degrees high, 63.3 against 61.1 degrees. The term it left out and the tool's present figures are in "Phase margin and common mode in the tool". The worksheet reads ff_cold 0.9 degrees high.

At the loop and the first bias cell of ed8f490, the tool's crossing was within 8 % of the bench's (4 % below at ss_hot, 8 % above at tt) and its gain at 10 kHz within 2.4 dB of the bench's, because it takes the tail from the bias run. The worksheet's crossing was 16 to 26 % below the bench's, and its gain at 10 kHz 3.8 to 10.2 dB above, because the tail it takes from the W/L ratios was low (see Bias current). With the cascoded feed the worksheet's tail is near the block's, and at tt the bench's crossing is 1.04 times the worksheet's and its 10 kHz gain 1.7 dB lower (``tests/worksheet.test``). The load gate agreed within 4 mV at tt and ff_cold. At ss_hot the bench's gate sat 27 mV above the worksheet's, because that bias cell ran the stages below their design current there ("dcamp on the schematic", section Results), while the worksheet biases them at the design density.

At that loop the loss agreed at ss_hot only. The bench gave 0.16 to 0.33 dB over the five corners, against 0.36 to 0.43 dB of the worksheet at its three and 0.61 to 0.68 dB of the tool at the five. The tool's term was 1.9 to 4.2 times the bench's loss, so ``tests/loss.test`` (term-1), which holds that ratio between 0.8 and 2.0, failed and was a listed miss, with the reason that the loops held every stage output about 5 mV above vcm, which raised the next stage's current and won back part of the loss. The committed loop holds the outputs within 2 mV of vcm, and the bench now gives 0.54 to 0.65 dB at the five corners against the tool's 0.62 to 0.68 dB (``signoff sim signoff/crossings.toml loss --schematic``), so term-1 passes and has left the list. The term itself agrees with a second simulation at the same operating point within 0.01 dB at tt (``tests/loss.test``, term-3), and the tool's excess over the bench is discussed in "Optimiser and design point", section Model against the block.

Phase margin and common mode in the tool
----------------------------------------

The tool analyses every OTA of the search from a device run. At each corner and tail-unit count one ngspice operating point holds every option of the grid as a diode on its branch current, each mirror's copy with its drain on the load gate, and the PMOS copy on a ladder of drain voltages (0 to 0.8 V), from which the copy that feeds the NMOS diode is read. The tables stop at L = 1 um and read the 8 um NMOS gate about a fifth low and its drain slope about twice too steep, so the OTA's figures no longer come from them. The offset sigma still does.

Phase error at ff_cold
~~~~~~~~~~~~~~~~~~~~~~

We found the term the hand model left out with a second simulation: one ``dcamp_loop`` alone in a scratch deck at the loop-gain bench's operating point (sense input and vcm at the bench's voltages, the drive node held at the load gate's, the tail from ``dcamp_ref``), whose transconductance at the bench's crossing is compared with closed forms fed with ngspice's own device figures at that point.

.. list-table:: Lag of the OTA's transconductance at the bench's crossing, committed loop of ed8f490 (degrees)
   :header-rows: 1

   * - Model or run
     - ff_cold, 1418 kHz
     - ss_hot, 415 kHz
   * - OTA alone in ngspice
     - 29.4
     - 14.3
   * - previous hand model
     - 25.8
     - 15.0
   * - closed form with ngspice's device figures
     - 29.6
     - 14.4
   * - the same without the drain-charge zeros
     - 24.7
     - 12.2
   * - the same with the previous model's mirror nodes
     - 32.7
     - 16.0
   * - OTA alone, both inputs at vcm and the drive node at its balance point
     - 28.2
     - 14.2

- The term left out is the drain's share of each long device's channel charge (Cdg). When the gate of a device on a signal path moves, its drain takes part of that charge at once, which is a right-half-plane zero at gm / Cdg. At ff_cold these sit at 38 MHz for the input pair, 72 MHz for the PMOS copies and 25 MHz for the 8 um NMOS copy, and together they add 4.9 degrees of lag at the crossing (2.2 degrees at ss_hot).
- The previous model loaded each mirror node with two whole gates and the diode's drain. A diode's own gate-drain and drain-gate terms do not load its node, because both sides move together, so its mirror poles sat 15 to 30 % low. That error offset the missing zeros at ss_hot but not at ff_cold, where the crossing is highest.
- The systematic error below runs the sense branch 11 % above half the tail at ff_cold and the NMOS path at 1.24 times its diode's current, which adds 1.2 degrees there.

The tool now carries all three: each path's poles from its diode's gm over the diode's own node, the copy's gate and the feeding drain, each at its branch's current, and a zero for every device on the path. It takes the phase margin at the true crossing of the loop gain rather than at the integrator's.

.. list-table:: Tool against the benches, committed loop of ed8f490 on the schematic
   :header-rows: 1

   * - Corner
     - tool PM (deg)
     - bench PM (deg)
     - tool error (mV)
     - bench cm_error (mV)
   * - tt
     - 69.2
     - 69.3
     - 5.26
     - 5.22
   * - ss_hot
     - 76.6
     - 75.7
     - 2.95
     - 3.37
   * - ff_cold
     - 60.5
     - 61.1
     - 6.04
     - 5.95
   * - sf
     - 68.4
     - 68.7
     - 5.43
     - 5.38
   * - fs
     - 69.6
     - 69.7
     - 5.03
     - 5.00
   * - ss_cold
     - 75.7
     - 74.5
     - -0.10
     - 0.11
   * - ff_hot
     - 67.8
     - 69.0
     - 7.58
     - 7.53
   * - ss_bcs
     - 74.1
     - 73.1
     - 2.95
     - 3.37
   * - ff_wcs
     - 64.2
     - 64.6
     - 6.04
     - 5.95

The bench columns are from ``signoff sim signoff/crossings.toml loopgain dc --schematic --corner tt,ss_hot,ff_cold,sf,fs,ss_cold,ff_hot,ss_bcs,ff_wcs --samples 0 -j 3`` (``loopgain.pm_deg`` and ``dc.vcm_err_mv``), and the tool's from ``::sizer::loops::analyse`` of the committed loop after its bias and device runs, as ``tests/loops.test`` runs it. The tool is within 1.3 degrees of the bench everywhere. It reads the ss corners high because the block's bias cell of ed8f490 ran the stages below their design current there, which raised their gain on the bench about 10 % over the model's. Part of the rest is the bias run's tail, which the tool shares out from 16 tail units and so reads 2.3 % low at ff_cold and 4.4 % low at ss_hot against the block's own OTAs. With the cascoded bias cell in place the tool is within -1.4 to +0.5 degrees and 0.03 mV of the same benches at all nine corners. The tool's limit is 64 degrees, the bench's 63 and 1 degree for the tool's error, the tolerance to which ``tests/loops.test`` holds the tool at ff_cold and ss_hot. The committed loop reads 64.5 degrees at ff_cold in the tool and 64.47 degrees on the bench (``make size``, ``signoff run``).

Systematic common-mode error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With both inputs at vcm the OTA's two copies onto the drive node do not carry the same current. The NMOS copy's drain sits on the load gate (0.68 V at ff_cold) while its diode sits at 0.21 V, and the 8 um NMOS carries 24 % more there. The PMOS copy that feeds that diode sits at the diode's voltage and carries 2.4 % more than its own diode, and the PMOS copy onto the drive node 1.4 % more. The loop moves the sense input until the copies match, which in weak inversion takes ln(down / up) over the input pair's gm/Id: ln(1.265 / 1.014) at 36.6 /V is 6.05 mV at ff_cold, against 6.04 mV at the first stage's output on the dc bench.

The loop sizing holds this error within 2.0 mV at every corner and crossing (``common_mode``). Only the 0.2/8 um NMOS mirror of the grid meets it, and only at 8 to 16 tail units (1.54, 1.77 and 1.94 mV at worst), because at that current per square its diode rises towards the load gate. The next best mirror, 0.5/8 um, stays above 2.8 mV. ``tests/loops.test`` holds the tool's error at ff_cold within a fourth of the dc bench's.

Common-mode return through vcm
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first loop sized with the 2 mV constraint (8 tail units, crossing 4.2 MHz at ff_cold, 63 degrees by the tool) read 4.0 degrees on the loop-gain bench at ff_cold. With the drivers' reference held apart from vcm the same loop read 62.9 degrees, so the single loop was right and a loop round the whole chain nearly oscillated. The benches take the drivers' common mode from vcm. vcm moves the first stage's inputs, each stage passes its input's common mode on with its gain times its loop's sensitivity, and each output returns to vcm through its OTAs, whose pair's common node drives the vcm gate through its gate-source capacitance, against the replica's gm. The faster the loops, the higher this return peaks.

The tool computes the return G at vcm for a unit at the drivers' reference from 0.3 to 6 times the loops' crossing and requires the least \|1 - G\| to be at least 0.5 (``cm_return``). It turns G by 20 degrees either way first, the model's phase error against the second simulation near the worst frequency. The second simulation is the block on the schematic with the drivers' reference fed from an AC source through 1 F and tied to vcm for DC through 1 MH, whose v(vcm) / v(reference) is G.

.. list-table:: Least \|1 - G\|, tool (turned) against the second simulation, with the bias cell of ed8f490
   :header-rows: 1

   * - Loop
     - Corner
     - tool
     - simulation
     - bench PM (deg)
   * - committed (32 tail units)
     - ff_cold
     - 0.57
     - 0.67
     - 61.1
   * - committed (32 tail units)
     - ff_wcs
     - 0.64
     - 0.73
     - 64.6
   * - first with the 2 mV constraint (8 units)
     - ff_cold
     - 0.02
     - 0.06
     - 4.0
   * - first with the 2 mV constraint (8 units)
     - ff_wcs
     - 0.05
     - 0.22
     - 65.0
   * - sized with both (12 units)
     - ff_cold
     - 0.66
     - 0.70
     - 63.0

The loop sized with both constraints (input pair 4/2 um, PMOS mirrors 6/1.5 um, NMOS mirror 0.2/8 um, 12 tail units, Cint of 38 um plates, Rs 0.5/10 um, 1508 um2 against 912 um2) gives 63.0 to 77.0 degrees on the loop-gain bench and -0.69 to 1.78 mV of cm_error at the nine corners, by the same signoff command on scratch netlists of that loop with the bias cell of ed8f490.

Bias current
------------

The OTAs carry more than the W/L ratios give, 1.35 times at tt, 1.15 times at ss_hot and 1.53 times at ff_cold by the bias run of ``make size``. Two steps of the chain cause it, and neither is in the device tables:

- The 0.3 um feed carries more than its W/L share of the 4 um diode unit it copies. This is the narrow-width effect of a device far narrower than the diode, and it moves with the corner.
- Each OTA tail has its drain at the common node, well above the tail diode's drain.

Both move the crossing in proportion to the current and the mirror poles with it, so the margin changes less, while the chain's gain at 10 kHz moves with the cube of the current. This is why the tool takes the tail from a bias run. A feed of several um, drawn as units of the up-mirror's own finger, would make the OTA current a true ratio of ibias.

Offset
------

The worksheet gives 3.11 mV of offset sigma for one OTA at tt, under the 3.3 mV that the architecture budgets for each OTA. The pairs contribute 1.95 mV (input), 1.06 mV each (PMOS mirrors) and 1.90 mV (NMOS mirror) (``tclsh doc/loop_worksheet.tcl``). The tool's sizing is bound by this budget, at 3.29 mV at ff_hot (``make size``).

The dc bench's output offset is the difference of the two last-stage OTAs. Over 200 mismatch samples it has a sigma of 4.141 mV at tt, about 2.9 mV an OTA (``make mc N=200 SIM_JOBS=8``), and the row offset_3sigma over 40 samples reads 11.53 mV at its worst (ss_hot, mean plus 3 sigma) against its 20 mV limit ("dcamp on the schematic").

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
- The worksheet against the extracted loops, whose phase margin is in "dcamp", section Results after extraction.

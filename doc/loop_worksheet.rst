Control loop worksheet
======================

Every output of dcamp (both sides of each of the three stages) has its own control loop. The output is sensed through a poly resistor Rs into a symmetrical current-mirror OTA, which compares it with vcm and charges an integrating MIM capacitor Cint tied to vdd. That node is the gate of the stage's PMOS load. A rising output raises the load gate and lowers the load current, so the loop is negative. At RF the gate is held by Cint, and the load acts as a current source.

The loop and bias sizes are fixed in ``design/dcamp.loops``, and ``make size`` carries them into ``design/dcamp.sizes``. The netlist writer draws them as the cells ``dcamp_loop`` and ``dcamp_ref``. This note checks them with closed-form formulas against the loop-gain, ac and loss benches.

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
     - 2 / 3.7
     - input pair (sense and vcm)
   * - XMT
     - sg13_lv_nmos
     - 1 / 4
     - tail, a copy of the tail diode in ``dcamp_ref``
   * - XMPU, XMPD, XMPO, XMPC
     - sg13_lv_pmos
     - 4 / 1.85
     - PMOS mirrors, 1:1
   * - XMNC, XMNO
     - sg13_lv_nmos
     - 0.2 / 8
     - NMOS mirror, 1:1
   * - XCI
     - cap_cmim
     - 28 x 28
     - Cint, 1.18 pF at tt (0.9 and 1.1 times at the cap corners)

The sensed current of XMS reaches the drive node through one PMOS mirror. The current of XMR goes through the second PMOS mirror and the NMOS mirror, so half of the signal sees one mirror pole and half sees two. The OTA's transconductance is that of one input device, and its output swings to within about 0.15 V of either rail, which the load gates need (0.34 V at ss_hot, 0.69 V at ff_cold).

The OTAs are biased from ``ibias`` (20 uA). It enters a 1:1 NMOS reference (2/4) whose copy pulls from the PMOS up-mirror's diode (three 4/1 units). A 0.3/1 PMOS feed from that diode drives a tail diode of 16 units of 1/4, and each OTA tail is one more such unit. By W/L ratios the feed carries 0.5 uA and each tail 31.25 nA, so each input device carries 15.6 nA.

Fixed sizes
-----------

"sunstage-sizer architecture" (section Merged control loop) budgeted 7.4 um2 for every OTA device, the area that its offset budget needs. The sizes were reached in three steps of scratch simulation:

- With the NMOS mirror at 2/3.7 um, the OTA's DC gain was 34 dB at ss_hot, short of the 40 dB that keeps the integrator's leak pole below 1 kHz. A wide NMOS in weak inversion has a gds/Id of about 0.6 to 0.8 /V in this kit, while narrow and long devices have 0.13 to 0.3 /V.
- A 0.3/24.7 um NMOS mirror gave 43 dB, but its node became the slow pole. The phase margin was 40 degrees at ff_cold with Cint of 0.9 pF, because the OTA's own Gm lagged by 50 degrees at 1 MHz.
- A 0.2/8 um NMOS mirror with 4/1.85 um PMOS mirrors gave 41 dB at ss_hot and 55.5 degrees at ff_cold with Cint of 0.9 pF. Cint was then raised to 27 um plates (1.1 pF, 60.1 degrees) and to 28 um plates (1.18 pF, 61.6 degrees).

These iterations were scratch simulations, and their decks are not kept in the repository. The committed sizes are the last step.

Worksheet
---------

``doc/loop_worksheet.tcl`` computes the loop from closed-form formulas, the sizes and the device tables alone (``make tables`` builds them), with no simulation. It runs in plain tclsh:

.. code-block:: sh

   tclsh doc/loop_worksheet.tcl [-tables build/tables] [-sizes design/dcamp.sizes] [-corners "tt ss_hot ff_cold"]

The steps at each corner are:

- The tail current from the W/L ratios of the bias chain, and half of it in each input device.
- The slope factor n from the deepest weak inversion of the PMOS table at L = 1 um (1.23 at tt). The NMOS table starts at Vgs = 0.2 V, which at L = 1 um is already near moderate inversion, so both devices take the PMOS figure.
- gm/Id of each OTA device from the L = 1 um table at its own current per square (Id L / W), or 1 / (n Vt) when that current lies below the table. The input pair and the PMOS mirrors are in weak inversion, and the 0.2/8 NMOS mirror (0.6 uA a square) is in moderate inversion, at about two thirds of the weak-inversion gm/Id.
- gm_ota = Id / (n Vt) of one input device, and f_ota = gm_ota / (2 pi Cint), with Cint from the kit's cap_cmim figures at the corner.
- The stage's DC gain gm_p r_out, with the PMOS load and the NMOS input at the design density, the input at Vgs = Vds = vcm and the load at |Vds| = vdd - vcm, as the gain model biases them.
- The loop's unity-gain frequency gm_p r_out f_ota.
- Each mirror pole as gm / C of its node. A gate takes (n - 1) / n of the oxide capacitance under it (the kit's toxo with the corner's factor) and the edge capacitance of both sides, and every drain on the node adds its own capacitance, both edge figures taken from the lowest row of the L = 1 um table. The pole of Rs with the sensing gate and half of Rs's own body is added. The phase margin is 90 degrees less the lag of the PMOS mirror pole, of the NMOS mirror's pole and zero pair (the zero at twice the pole), and of the Rs pole.
- Each stage's gain at 10 kHz as (gm_n / gm_p)(10 kHz / f_ota), and the chain's gain as their product. The input divider is 1 at 10 kHz.
- The loss at 1.9 GHz of each stage output, against the node's own admittance (the stage's gds, its drains and neutraliser, and the next stage's gates with their Miller terms at the gain model's stage gains). Rs puts half of its body on the node (0.86 fF), and the load gate held only by Cint puts a conductance gm_p Cgd / Cint across it.
- The offset sigma of one OTA from the kit's mismatch figures (3.9 and 2.2 mV um for Vth, with the mobility, width and length terms), reusing ``sizer/spread.tcl``. Each pair is weighted by its gm/Id against the input pair's.

Rs is 55.4 kohm at tt, above the 50 kohm of the architecture, because the kit's rhigh model takes the body 80 nm narrower than drawn (1360 ohm a square over 17 by 0.42 um) and adds 160 ohm of head at each end. With rsh of 1700 ohm and -2300 ppm/K it is 60.4 kohm at ss_hot, and with 1020 ohm at -40 C it is 48.4 kohm.

Results
-------

The worksheet figures come from ``tclsh doc/loop_worksheet.tcl``. The bench figures come from ngspice on the schematic, one run a bench and corner:

.. code-block:: sh

   signoff sim signoff/dcamp.toml loopgain --schematic --corner C --samples 0 -j 2 --out build/worksheet_sim_loopgain_C
   signoff sim signoff/dcamp.toml ac --schematic --corner C --samples 0 -j 2 --out build/worksheet_sim_ac_C
   signoff sim signoff/dcamp.toml loss --schematic --corner C --samples 0 -j 2 --out build/worksheet_sim_loss_C
   signoff sim signoff/dcamp.toml dc --schematic --corner C --samples 0 -j 2 --out build/worksheet_sim_dc_C

At tt the dc run took the rows' own 40 mismatch samples in place of ``--samples 0`` (see Offset), and its nominal run gives the load gate. The loop-gain bench reports the highest crossing and the least margin of the six loops, and the worksheet does the same over its three stages.

.. list-table:: Worksheet and benches, N = 4, 4, 4 at 25.39 uA/um
   :header-rows: 1

   * - Figure
     - tt worksheet
     - tt bench
     - ss_hot worksheet
     - ss_hot bench
     - ff_cold worksheet
     - ff_cold bench
   * - input device current (nA)
     - 15.6
     - 23.5
     - 15.6
     - 20.9
     - 15.6
     - 28.1
   * - gm_ota (uS)
     - 0.491
     - 0.732
     - 0.407
     - 0.549
     - 0.636
     - 1.10
   * - Cint (pF)
     - 1.180
     -
     - 1.298
     -
     - 1.063
     -
   * - f_ota (kHz)
     - 66.2
     -
     - 49.9
     -
     - 95.2
     -
   * - load gate (V)
     - 0.515
     - 0.515
     - 0.328
     - 0.336
     - 0.693
     - 0.687
   * - stage gm_p r_out
     - 6.73
     -
     - 5.28
     -
     - 7.95
     -
   * - loop unity-gain frequency (kHz)
     - 445
     - 589
     - 263
     - 334
     - 757
     - 1118
   * - PMOS mirror pole (MHz)
     - 1.26
     -
     - 1.05
     -
     - 1.60
     -
   * - NMOS mirror pole (MHz)
     - 3.96
     -
     - 3.27
     -
     - 4.97
     -
   * - Rs pole (MHz)
     - 117
     -
     - 107
     -
     - 132
     -
   * - phase margin (deg)
     - 67.1
     - 69.6
     - 73.4
     - 75.5
     - 60.1
     - 61.6
   * - stage gain at 10 kHz (dB)
     - -13.4
     -
     - -10.4
     -
     - -17.1
     -
   * - chain gain at 10 kHz (dB)
     - -40.3
     - -49.4
     - -31.3
     - -38.0
     - -51.4
     - -64.5
   * - loss from Rs (dB)
     - 0.17
     -
     - 0.17
     -
     - 0.17
     -
   * - loss from the gate hold (dB)
     - 0.23
     -
     - 0.21
     -
     - 0.27
     -
   * - loss at 1.9 GHz (dB)
     - 0.41
     - 0.46
     - 0.37
     - 0.54
     - 0.44
     - 0.45
   * - offset sigma of one OTA (mV)
     - 3.96
     -
     - 4.03
     -
     - 3.85
     -

The bench's unity-gain frequency and margin are ``loopgain.ugf_khz`` and ``loopgain.pm_deg``, the gain at 10 kHz is ``ac.gain_10k_db``, the loss is ``loss.loss_db``, and the load gate is ``dc.gate_high_v``, the highest of the six (the lowest is within 4 mV of it). The OTA currents and gm_ota of the bench column are not printed by any bench. They come from an operating point of the ac bench's circuit with the OTA devices' op figures printed, run with ngspice in a scratch folder whose deck is not kept.

The margin agrees within 2.5 degrees at every corner, the load gate within 8 mV and the loss within 0.17 dB. Note that ff_cold keeps only 1.6 degrees over the 60 degrees of the row loop_phase_margin on the bench, and 0.1 degrees in the worksheet.

Bias current
------------

The worksheet's unity-gain frequency is 1.27 to 1.48 times low and its 10 kHz gain 7 to 13 dB high, because the OTAs carry more than the W/L ratios give. The operating point shows the chain at 45.6 nA a tail at tt (41.4 nA at ss_hot, 53.3 nA at ff_cold) against 31.25 nA. Two steps of the chain cause it, and neither is in the device tables:

- The 0.3 um feed carries 0.626 uA at tt against 0.5 uA by its W/L (0.553 uA at ss_hot, 0.755 uA at ff_cold). This is the narrow-width effect of a device far narrower than the 4 um diode it copies, and it moves with the corner.
- Each OTA tail has its drain at the common node (0.43 V at tt), while the tail diode sits at 0.19 V. At a gds/Id of about 0.6 /V this adds 17 % at tt.

Both move the crossing in proportion to the current and the mirror poles with it, so the margin hardly changes, while the chain's gain at 10 kHz moves with the cube of the current. Scaled to the bench's input current, the worksheet gives 670, 353 and 1359 kHz and -51.0, -38.9 and -66.7 dB at tt, ss_hot and ff_cold. The crossing is then 5 to 22 % high. The worksheet's gm_p r_out f_ota leaves out the load gate's own capacitance (70 to 90 fF of Cgg and Miller Cgd beside Cint) and the fall of the mirror poles' magnitude at the crossing, which account for most of that.

A feed of several um, drawn as units of the up-mirror's own finger, would make the OTA current a true ratio of ibias. The tail diode could then sit at the tail's drain voltage, or have fewer units to keep the present current.

Offset
------

The worksheet gives 3.96 mV of offset sigma for one OTA at tt, above the 3.3 mV that the architecture budgets for each OTA. The pairs contribute 2.03 mV (input), 1.13 mV each (PMOS mirrors) and 3.00 mV (NMOS mirror). The 0.2/8 NMOS mirror has 1.6 um2 against the 7.4 um2 that the budget assumed, and its 0.2 um width adds a width term of 2 % of current on top of Vth.

The dc bench over 40 mismatch samples at tt (``signoff sim signoff/dcamp.toml dc --schematic --corner tt -j 2 --out build/worksheet_sim_dc_tt``) gives a sigma of 5.09 mV for the chain's output offset, which is the difference of the two last-stage OTAs, so 3.6 mV an OTA. The row offset_3sigma reads 15.54 mV against its 20 mV limit, above the 14 mV of the budget.

Test
----

``tests/worksheet.test`` runs one ``signoff sim signoff/dcamp.toml loopgain ac --schematic --corner tt --samples 0 -j 2`` into ``build/worksheet_test`` (about 15 s) and holds the benches to the worksheet at tt. Each band is centred on the bias offset above and is narrow enough to fail a crossing off by a factor of 2 in either direction, which is 18 dB of 10 kHz gain over three stages.

.. list-table:: Tolerances at tt
   :header-rows: 1

   * - Figure
     - Held to
     - Today
   * - loopgain.ugf_khz
     - 0.9 to 1.9 times the worksheet's
     - 1.32
   * - loopgain.pm_deg
     - within 10 degrees of the worksheet's
     - +2.5
   * - ac.gain_10k_db
     - 3 to 15 dB below the worksheet's product of stage gains
     - 9.1

A loop of the wrong sense fails as well. With the OTA's inputs swapped in a scratch copy of the loop cell, the loop-gain never crosses 1, so the bench's measure fails and the row is missing, and the test fails on the missing row. The bands must move if the bias chain is changed to carry its W/L current.

The same file tests the worksheet's own arithmetic, the hand rhigh against the kit's model (55.368, 60.396 and 48.409 kohm and 0.856 fF, from ngspice ops of one rhigh at the three passive corners), the choice of the highest crossing and least margin in either order, and the failures on a missing or garbled table, a garbled sizes file, sizes without loops or up-mirror units, and a bench value that is missing, garbled, doubled or taken from the layout.

Not run
-------

- The loop-gain, ac and loss benches at sf and fs. The worksheet gives 66.1 and 67.8 degrees there with ``-corners "sf fs"``.
- The specification's crossings, and anything after extraction, because the block is not drawn yet.
- The dc bench over mismatch at ss_hot and ff_cold.

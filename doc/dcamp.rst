dcamp on the schematic
======================

The block ``dcamp`` is the three gain stages of ``dcamp_core`` with a control loop on each of their six outputs and a bias cell that makes vcm and the loops' bias from ``ibias``. The netlist writer writes it from ``design/dcamp.sizes``, and ``make size`` carries the fixed loop and bias sizes of ``design/dcamp.loops`` into that file. The block is not drawn yet, so every row of the specification is judged on its schematic, and each row's extracted item stays open in ``signoff/pending``.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - File
   * - ``dcamp_core``
     - the three stages, unchanged, with the inner buses n1p, n1n, n2p and n2n as ports so that the loops can sense them
     - ``netlist/dcamp_core.spice``
   * - ``dcamp_loop``
     - one side's loop: Rs, the symmetrical current-mirror OTA and Cint
     - ``netlist/dcamp.spice``
   * - ``dcamp_ref``
     - ibias reference, PMOS up-mirror, replica, OTA tail bias and the vcm decoupling MIM
     - ``netlist/dcamp.spice``
   * - ``dcamp``
     - the core, the bias cell and six loops
     - ``netlist/dcamp.spice``
   * - ``dcamp_probe``
     - ``dcamp`` with every loop broken between the OTA's drive and Cint, for the loop-gain bench only
     - ``netlist/dcamp_probe.spice``

The core's ports grew by the four inner buses. Its devices, its drawing and its sign-off are as before, and its layout labels the four buses on metal 3 where they leave the rows.

.. list-table:: Ports of dcamp
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp, inn
     - input
     - RF input, common mode at vcm
   * - outp, outn
     - output
     - RF output, held at vcm by the last stage's loops
   * - vcm
     - output
     - the replica's gate, decoupled inside
   * - ibias
     - input
     - 20 uA into the block
   * - vdd, vss
     - supply
     -

``dcamp_probe`` adds the pins d1p, g1p, d1n, g1n, d2p, g2p, d2n, g2n, d3p, g3p, d3n and g3n, the drive and gate ends of each break.

Loop
----

Each loop senses its stage output through Rs (rhigh, 0.5 by 17 um, 55 kohm at tt) into the sensing input of a symmetrical current-mirror OTA, which compares it with vcm. The sensing side's PMOS diode feeds the PMOS that sources into the drive node, so a rising output raises the load gate and lowers the load current, and the loop is negative. The drive charges Cint (cap_cmim, 28 by 28 um, 1.18 pF at tt, top plate on the gate) against vdd, and that node is the gate of the stage's PMOS load. The fixed sizes, the record of how they were reached and the hand calculation at tt, ss_hot and ff_cold are in "Control loop worksheet".

Bias cell
---------

``ibias`` enters an NMOS diode (2/4 um). Its copy pulls 20 uA from the PMOS up-mirror's diode of three 4/1 um units, and 19 more units feed the replica, which is one input unit of the stages (5 um, two fingers, L = 0.13 um), diode-connected. The ratio 19/3 is the nearest to the replica's design current over ibias (126.95 uA over 20 uA) with at most four diode units, and the sizes loader refuses any other pair. A 0.3/1 um PMOS feed from the same diode drives a tail diode of 16 units of the OTA's 1/4 um tail, so every OTA tail is a copy of that diode. A 20 by 20 um MIM decouples vcm to vss. The bias cell holds no ideal element. The bench-only cell ``dcamp_bias``, with its ideal feed, stays as the reference bias of ``core_ac``.

By the W/L ratios each tail would carry 31 nA. The block runs 46, 41 and 53 nA at tt, ss_hot and ff_cold, because the narrow feed carries 1.1 to 1.5 times its share and the tails' drains sit higher than the diode's ("Control loop worksheet", Bias). The loops' own current is below 1 uA in all.

Benches
-------

Every bench is a plain ngspice deck in ``benches/`` that ``signoff`` runs with the corner's models, supply and temperature. The source is 500 ohm a side with its common mode on the block's own vcm pin, each output carries 400 fF, and ibias is an ideal 20 uA from vdd, so the supply current holds it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Instantiates
     - Prints
   * - ac
     - dcamp
     - gain_1g9_db, gain_10k_db, and the mid-band peak gain_peak_db
   * - dc
     - dcamp
     - idd_ma, vcm_err_mv and vos_mv of the outputs, vcm_err1_mv, vcm_err2_mv, vos1_mv and vos2_mv of the inner stages, and the lowest and highest load gate
   * - loss
     - dcamp and dcamp_core
     - loss_db, the core's gain with its load gates held by the ideal servo less the block's, both fed from the block's vcm pin
   * - loopgain
     - dcamp_probe and dcamp
     - ugf_khz and pm_deg of each loop, by Middlebrook's double injection at its break, the least margin pm_deg and highest crossing ugf_khz, and closed_op_mv and closed_gain_db of the probe against the block
   * - startup
     - dcamp
     - settle_us, the time after which both outputs stay within 5 mV of the operating point of the same deck, from every node at 0 V with vdd and ibias ramped in 1 us

The startup bench judges settling against the DC operating point, not against its own last value, and a run that ends more than 5 mV away reads as the whole 150 us run, so it fails the row. It integrates with Gear's method, because the trapezoidal rule stopped on a too small timestep in one ff_cold sample while an output fell from the rail.

Results
-------

All figures are on the schematic, from ``signoff run signoff/dcamp.toml`` at the sizes committed with this note (its ROW/schematic items), except loop_loss, which comes from ``signoff sim signoff/dcamp.toml loss --schematic --corner tt,ss_hot,ff_cold,sf,fs``. The loss bench instantiates ``dcamp_core`` beside ``dcamp``, and in ``signoff run`` its cells file holds the extracted ``dcamp_core`` ahead of the schematic one inside ``dcamp``. ngspice keeps the first definition, so the run's loop_loss/schematic item takes the extracted core in both halves and reads lower (0.29 to 0.40 dB). ``tests/loss.test`` holds the loss wholly on the schematic to the row at every corner until the block is drawn.

.. list-table:: Rows at the five corners
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - Limit
   * - gain_1g9 (dB)
     - 27.44
     - 25.37
     - 28.78
     - 27.79
     - 27.37
     - at least 22
   * - gain_10k (dB)
     - -49.42
     - -37.99
     - -64.52
     - -51.05
     - -48.26
     - at most -20
   * - supply_current (mA)
     - 3.249
     - 3.090
     - 3.397
     - 3.248
     - 3.250
     - at most 5.0
   * - cm_error (mV)
     - 2.05
     - 0.75
     - 2.71
     - 1.95
     - 2.11
     - within 50
   * - loop_loss (dB)
     - 0.46
     - 0.54
     - 0.45
     - 0.49
     - 0.43
     - at most 1.5
   * - startup (us)
     - 48.6
     - 64.4
     - 34.1
     - 44.4
     - 52.1
     - at most 100
   * - loop_phase_margin (deg)
     - 69.6
     - 75.5
     - 61.6
     - 68.9
     - 70.0
     - at least 60
   * - loop_ugf (kHz)
     - 589
     - 334
     - 1118
     - 633
     - 565
     - printed

The gain at ss_hot and 125 C is 23.95 dB (stretch row gain_1g9_125c). Over 40 mismatch samples the mean plus 3 sigma of the supply current is at most 4.161 mA (ff_cold), the common-mode error of every sample at tt lies within 7.34 mV, and the mean plus 3 sigma of the output offset is at most 16.17 mV (ss_hot), against 20 mV. The offset's sigma at tt is 5.09 mV, about 3.6 mV an OTA, above the 3.3 mV budget of "sunstage-sizer architecture" (section Merged control loop), because the 0.2/8 um NMOS mirror (1.6 um2) was chosen for the OTA's gain and phase ("Control loop worksheet", Offset).

Every loop's margin is within 0.3 degrees of the others at each corner, and ff_cold is the least, as the architecture expected. The probe with its breaks closed rests at the block's operating point (closed_op_mv below 1e-5 mV) and gives the block's gain at 1.9 GHz (closed_gain_db of 0), at tt and ss_hot (``tests/probe.test``).

Start-up over mismatch
----------------------

``make startup-mc`` runs the startup bench over 40 mismatch samples at ff_cold and ss_hot (``signoff sim signoff/startup_mc.toml startup --schematic --samples 40``), outside CI. Every sample settled to its own operating point, with at most 0.8 uV left at the end of the run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling over 40 samples (us)
   * - ff_cold
     - 30.0 to 42.8
   * - ss_hot
     - 57.8 to 77.3

So the real loops showed no state like the false point of the ideal servo (see below) in these 80 samples.

The core's ideal servo
----------------------

The reference of the loss bench is ``dcamp_core`` with its load gates driven by an ideal servo, as in ``core_ac``. With a tanh drive, 2 of 300 mismatch samples of ``core_ac`` at ff_cold (47 and 251) and 12 of 300 of the loss bench came out with every load gate at vdd and no stage current. That point is no DC solution. The tanh is flat to double precision a few tens of mV from vcm, Newton, gmin and source stepping failed, and ngspice then took the end of a 10 us transient as the operating point, in which a gate behind 1 Mohm and 1 F cannot move.

The servo now drives through an arctangent of the same gain of 1000 at vcm, which keeps a slope at every output, and ``core_ac`` and the loss bench turn the transient fallback off, so a failed operating point voids the run. Both print the summed distance of the six outputs from vcm (servo_error_mv) and stop with an error above 10 mV. The nominal gains moved by at most 0.0013 dB. Over 300 samples at ff_cold no ``core_ac`` gain falls below 20 dB (26.49 to 31.21 dB, ``signoff sim signoff/dcamp.toml core_ac --schematic --corner ff_cold --samples 300``), and ``tests/servo.test`` re-runs the false samples of both benches by their seeds.

Over those 300 samples the loss bench gives -0.32 to 1.56 dB at ff_cold, and one sample (270) passes 1.5 dB at a true operating point. The block and the reference core draw their mismatch apart, so a sample's loss mixes the loops' loss with the gain spread of two different cores (0.76 dB sigma at ff_cold). The row loop_loss is judged without samples, as the specification writes it.

Not run
-------

- The block is not drawn, so nothing here is extracted, and no row of the block is signed off.
- The crossings of the specification's ranges are not run on the block.
- ``make mc`` with more samples, the noise bench and the calibration bench are not built.

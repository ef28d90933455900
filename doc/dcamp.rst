dcamp on the schematic
======================

The block ``dcamp`` is the three gain stages of ``dcamp_core`` with a control loop on each of their six outputs and a bias cell that makes vcm and the loops' bias from ``ibias``. The netlist writer writes it from ``design/dcamp.sizes``, and ``make size`` sizes the loops and the bias cell together with the stages (``sizer/loops.tcl``). The block is not drawn yet, so every row of the specification is judged on its schematic, and each row's extracted item stays open in ``signoff/pending``.

The design point is N = 4, 4, 4 at 3.379 mA of stage current and 28.16 uA/um, with MIM neutralisers on stages 1 and 2 and one replica unit. It meets 22 dB plus a guard band of 1.34 dB at the worst of the five corners and four crossings in the model with the wiring table and the loops' term, and is described with its margins in "Optimiser and design point". The guard band's terms were measured at the point before, and at ss_hot the block now reads 1.00 dB below the model (see Results).

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - File
   * - ``dcamp_core``
     - the three stages, with the inner buses n1p, n1n, n2p and n2n as ports so that the loops can sense them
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

The core's layout labels the four inner buses on metal 3 where they leave the rows.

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

Each loop senses its stage output through Rs into the sensing input of a symmetrical current-mirror OTA, which compares it with vcm. The sensing side's PMOS diode feeds the PMOS that sources into the drive node, so a rising output raises the load gate and lowers the load current, and the loop is negative. The drive charges Cint against vdd, and that node is the gate of the stage's PMOS load.

.. list-table:: Devices of one loop, sized by ``make size``
   :header-rows: 1

   * - Instance
     - Device
     - Size (um)
     - Function
   * - XRS
     - rhigh
     - 0.5 x 17
     - Rs, 55.4 kohm at tt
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
     - Cint, top plate on the load gate, 1.266 pF at tt

The sizes replace the hand loop of the previous work (input pair 2/3.7 um, PMOS mirrors 4/1.85 um, NMOS mirror 0.2/8 um, Cint of 28 um plates, 16 tail diode units). What bounds each choice, and the tool's figures at every corner and crossing, are in "Optimiser and design point", section Loop sizing. Rs and Cint at tt are from ``tclsh doc/loop_worksheet.tcl``, and the hand calculation at tt, ss_hot and ff_cold is in "Control loop worksheet".

Bias cell
---------

``ibias`` enters an NMOS diode (2/4 um). Its copy pulls 20 uA from the PMOS up-mirror's diode of one 4/1 um unit, and 7 more units feed the replica, which is one input unit of the stages (5 um, two fingers, L = 0.13 um), diode-connected. The ratio 7/1 is the nearest to the replica's design current over ibias (0.141 mA over 20 uA, a ratio of 7.04 in ``make spread``) with at most four diode units, and the sizes loader refuses any other pair. One 0.3/1 um PMOS feed for each diode unit of the up-mirror, here one, drives a tail diode of 32 units of the OTA's 1/4 um tail, so every OTA tail is a copy of that diode and its current does not move with the up-mirror's ratio. A 20 by 20 um MIM decouples vcm to vss. The bias cell holds no ideal element. The bench-only cell ``dcamp_bias``, with its ideal feed, stays as the reference bias of ``core_ac``.

By the W/L ratios each tail would carry 46.88 nA (``tclsh doc/loop_worksheet.tcl``). The bias run of ``make size`` gives 63.1, 53.8 and 71.8 nA at tt, ss_hot and ff_cold, and 53.8 to 71.8 nA over every corner and crossing, because the narrow feed carries more than its share and the tails' drains sit higher than the diode's ("Control loop worksheet", section Bias current).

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

All figures are on the schematic at the sizes committed with this note, from ``signoff run signoff/dcamp.toml`` (its ROW/schematic items), except loop_loss. The loss bench instantiates ``dcamp_core`` beside ``dcamp``, and in ``signoff run`` its cells file holds the extracted ``dcamp_core`` ahead of the schematic one inside ``dcamp``. ngspice keeps the first definition, so the run's loop_loss/schematic item takes the extracted core in both halves and reads lower (0.02 to 0.17 dB). The loss below is wholly on the schematic, from ``signoff sim signoff/dcamp.toml loss --schematic --corner tt,ss_hot,ff_cold,sf,fs``, and ``tests/loss.test`` holds it to the row at every corner until the block is drawn.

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
     - 28.62
     - 25.56
     - 30.00
     - 28.96
     - 28.54
     - at least 22
   * - gain_10k (dB)
     - -55.87
     - -43.32
     - -70.09
     - -56.96
     - -54.99
     - at most -20
   * - supply_current (mA)
     - 3.561
     - 3.135
     - 3.735
     - 3.568
     - 3.554
     - at most 5.0
   * - cm_error (mV)
     - 5.22
     - 3.37
     - 5.95
     - 5.38
     - 5.00
     - within 50
   * - loop_loss (dB)
     - 0.19
     - 0.33
     - 0.16
     - 0.21
     - 0.18
     - at most 1.5
   * - startup (us)
     - 32.5
     - 45.0
     - 23.4
     - 30.3
     - 34.5
     - at most 100
   * - loop_phase_margin (deg)
     - 69.3
     - 75.7
     - 61.1
     - 68.7
     - 69.7
     - at least 60
   * - loop_ugf (kHz)
     - 763
     - 415
     - 1418
     - 803
     - 742
     - printed

Every row is met at every corner. The gain at ss_hot and 125 C is 23.95 dB (stretch row gain_1g9_125c). The load gates sit at 0.331 V (ss_hot) to 0.676 V (ff_cold), from the dc bench's gate_low_v and gate_high_v at the five corners of the same run.

The block is short of current at ss_hot. It draws 3.135 mA there against 3.561 mA at tt, while core_ac, whose replica has an ideal feed, keeps 3.374 mA in the stages at ss_hot (the extracted core in the same run). Its gain at ss_hot, 25.56 dB, is 1.00 dB below the model with the loops' term ("Optimiser and design point", section Model against the block). The loss bench shows that the loops lose only 0.33 dB there, and that the core fed from the block's vcm gives 25.89 dB against 27.34 dB in core_ac on the schematic (``make prediction``). So the block's bias cell sets the stages low at ss_hot, most likely through the 1 to 7 up-mirror, whose units each carry 20 uA.

The row loop_phase_margin keeps 1.1 degrees at ff_cold. The tool's loop sizing reads 63.3 degrees there, 2.2 degrees above the bench, and holds 63 degrees to allow for such an error ("Optimiser and design point", section Loop sizing).

.. list-table:: Each loop on the loop-gain bench, both sides alike (``signoff run signoff/dcamp.toml``)
   :header-rows: 1

   * - Corner
     - Stage 1 margin (deg)
     - Stage 2 margin (deg)
     - Stage 3 margin (deg)
     - Stage 1 crossing (kHz)
     - Stage 2 crossing (kHz)
     - Stage 3 crossing (kHz)
   * - tt
     - 69.35
     - 69.70
     - 69.47
     - 763.3
     - 755.6
     - 756.3
   * - ss_hot
     - 75.69
     - 75.92
     - 75.79
     - 415.0
     - 410.4
     - 410.7
   * - ff_cold
     - 61.11
     - 61.69
     - 61.19
     - 1417.6
     - 1405.0
     - 1408.2
   * - sf
     - 68.73
     - 69.11
     - 68.86
     - 803.0
     - 794.6
     - 795.5
   * - fs
     - 69.66
     - 70.00
     - 69.77
     - 741.8
     - 734.9
     - 735.6

Every loop's margin is within 0.6 degrees of the others at each corner, and ff_cold is the least, as the architecture expected. The probe with its breaks closed rests at the block's operating point (closed_op_mv below 1e-5 mV) and gives the block's gain at 1.9 GHz (closed_gain_db of 0, and 1e-5 dB at fs) at every corner of the run, and ``tests/probe.test`` holds this at tt and ss_hot.

Rows over mismatch
------------------

The sampled rows run 40 mismatch samples of the dc or ac bench in the same ``signoff run``. supply_current_mc, offset_3sigma and gain_1g9_mc are judged on the mean plus and less 3 sigma, and signoff prints both values of each. We give the mean and 3 sigma of the offset from those two values.

.. list-table:: Rows over 40 mismatch samples (``signoff run signoff/dcamp.toml``)
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - Limit
   * - supply_current_mc, mean plus 3 sigma (mA)
     - 4.100
     - 3.582
     - 4.341
     - 4.107
     - 4.096
     - at most 5.0
   * - cm_error_mc, every sample (mV)
     - 1.93 to 9.39
     -
     -
     -
     -
     - within 50
   * - cm_error_mc_corners, every sample (mV)
     - 1.93 to 9.39
     - 0.0024 to 7.52
     - 2.77 to 10.14
     - 2.08 to 9.54
     - 1.73 to 9.17
     - within 50 (stretch)
   * - offset_3sigma, mean less and plus 3 sigma (mV)
     - -14.07, 13.09
     - -14.21, 13.19
     - -13.87, 12.95
     - -14.08, 13.10
     - -14.05, 13.08
     - within 20
   * - offset mean (mV)
     - -0.49
     - -0.51
     - -0.46
     - -0.49
     - -0.48
     -
   * - offset 3 sigma (mV)
     - 13.58
     - 13.70
     - 13.41
     - 13.59
     - 13.56
     -
   * - gain_1g9_mc, mean less and plus 3 sigma (dB)
     -
     - 23.92, 27.04
     -
     -
     -
     - at least 22 (stretch)

cm_error_mc runs at tt only, as the specification writes it, so cm_error_mc_corners, a stretch row of our own, takes every corner. gain_1g9_mc is our stretch row for the gain at the corner that sets the guard band. Its two values give a mean of 25.48 dB and a sigma of 0.52 dB at ss_hot, against the 0.387 dB of one replica unit in the guard band's file.

The current's mean plus 3 sigma is at most 4.341 mA (ff_cold), 0.66 mA under 5.0 mA. The offset's mean less 3 sigma reaches -14.21 mV at ss_hot, against a limit of 20 mV either way. The output offset is the difference of the two last-stage OTAs, so its sigma of about 4.5 mV over 40 samples is about 3.2 mV an OTA. The 200 samples of ``make mc`` below give 4.464 to 4.536 mV, also about 3.2 mV an OTA, against the 3.3 mV budget of "sunstage-sizer architecture" (section Merged control loop) and the tool's 2.99 to 3.28 mV over the corners and crossings. The 40-sample sigma lies within 1 % of the 200-sample one at every corner.

Monte Carlo
-----------

``make mc N=200`` runs the dc bench over N mismatch samples (default 200) at each corner of CORNERS (default all five), each in ``build/mc/CORNER``, through ``signoff sim``, outside CI. For idd_ma, vcm_err_mv and vos_mv it prints the mean, sigma, mean plus 3 sigma, least and greatest, with the number of samples used and the number that failed. The figures are read from each sample's ngspice log, and the mean and 3 sigma of idd_ma and vos_mv must agree within 1e-6 with signoff's own rows supply_current_mc and offset_3sigma. A failed sample is counted, printed and fails the target, because signoff then voids its sampled rows. ``make mc N=200 SIM_JOBS=8`` took 108 s for the 1000 samples.

.. list-table:: dc over 200 mismatch samples at each corner, none failed (``make mc N=200 SIM_JOBS=8``)
   :header-rows: 1

   * - Corner
     - Figure
     - Mean
     - Sigma
     - Mean plus 3 sigma
     - Least
     - Greatest
   * - tt
     - idd_ma
     - 3.565
     - 0.1817
     - 4.11
     - 3.129
     - 4.203
   * - tt
     - vcm_err_mv
     - 5.21
     - 2.222
     - 11.88
     - -1.608
     - 12.11
   * - tt
     - vos_mv
     - -0.4701
     - 4.509
     - 13.06
     - -10.82
     - 11.45
   * - ss_hot
     - idd_ma
     - 3.136
     - 0.1507
     - 3.588
     - 2.751
     - 3.66
   * - ss_hot
     - vcm_err_mv
     - 3.363
     - 2.229
     - 10.05
     - -3.502
     - 10.32
   * - ss_hot
     - vos_mv
     - -0.4818
     - 4.536
     - 13.13
     - -10.83
     - 11.26
   * - ff_cold
     - idd_ma
     - 3.74
     - 0.2051
     - 4.356
     - 3.263
     - 4.469
   * - ff_cold
     - vcm_err_mv
     - 5.936
     - 2.209
     - 12.56
     - -0.853
     - 12.76
   * - ff_cold
     - vos_mv
     - -0.4567
     - 4.464
     - 12.94
     - -10.87
     - 11.53
   * - sf
     - idd_ma
     - 3.571
     - 0.1816
     - 4.116
     - 3.134
     - 4.203
   * - sf
     - vcm_err_mv
     - 5.37
     - 2.223
     - 12.04
     - -1.444
     - 12.27
   * - sf
     - vos_mv
     - -0.4719
     - 4.51
     - 13.06
     - -10.83
     - 11.45
   * - fs
     - idd_ma
     - 3.558
     - 0.1827
     - 4.106
     - 3.12
     - 4.202
   * - fs
     - vcm_err_mv
     - 4.988
     - 2.22
     - 11.65
     - -1.834
     - 11.89
   * - fs
     - vos_mv
     - -0.4684
     - 4.507
     - 13.05
     - -10.82
     - 11.44

No sample failed. The mean plus 3 sigma of the current is at most 4.356 mA (ff_cold), and no sample exceeds 4.469 mA. At ss_hot the mean is 3.136 mA, 0.43 mA below tt, as in the rows above. The offset's mean is below zero at every corner, so its mean less 3 sigma is the larger in magnitude, and every sample lies within 11.53 mV. The common mode's mean plus 3 sigma is at most 12.56 mV (ff_cold), and every sample lies within 12.76 mV.

Start-up over mismatch
----------------------

``make startup-mc`` runs the startup bench over 40 mismatch samples at ff_cold and ss_hot (``signoff sim signoff/startup_mc.toml startup --schematic --samples 40``), outside CI. It took 44 s. Every sample settled to its own operating point, with at most 0.00054309 mV left at the end of the run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling over 40 samples (us)
   * - ff_cold
     - 21.14 to 27.954
   * - ss_hot
     - 41.427 to 51.399

The row startup_mc is met with 51.399 us at ss_hot, sample 37, against 100 us. The real loops showed no state like the false point of the ideal servo (see below) in these 80 samples.

Crossings
---------

The five corners of the specification pair slow transistors with slow passives when hot and fast transistors with fast passives when cold. The specification's range (1.08 to 1.32 V, -40 to 85 C) also holds the crossings of these, and ``signoff/crossings.toml`` adds them as corners to the block's own configuration. The optimiser and the loop sizing judge every candidate at them too. Where the specification leaves a setting open, we chose the one that makes each crossing the hard case it names:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - vdd
     - Temperature
     - Passives
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs, as ss_hot
   * - ff_hot
     - ff
     - 1.08 V
     - 85 C
     - bcs, as ff_cold
   * - ss_bcs
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs

``make crossings`` runs the shortest benches at each crossing through ``signoff sim``: ac and dc of ``dcamp`` on the schematic, and ``core_ac`` of ``dcamp_core`` on the schematic and extracted from ``build/gds/dcamp_core.gds``. Every run has its own folder, ``build/crossings/CORNER/RUN``, because two runs cannot share one. The target then prints one table, read from each run's ``spec/values.csv``. Note that values.csv holds only the figures of rows, so ``crossings.toml`` adds stretch rows for vos_mv, gate_low_v and gate_high_v. A failed run or a missing figure fails the target. A row that signoff judges missed is listed under the table and does not fail it. ``SIM_JOBS`` (default 3) caps the ngspice runs at once.

At the sizes committed with this note, ``make crossings SIM_JOBS=8`` gave the following in 31 s, the core's layout drawn first. The figures are those of each run's values.csv as the target prints them.

.. list-table:: Figures at the crossings (``make crossings SIM_JOBS=8``)
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
     - ss_bcs
     - ff_wcs
   * - gain_1g9_db
     - 28.98
     - 25.69
     - 24.54
     - 31.24
   * - gain_10k_db
     - -53.62
     - -56.85
     - -48.23
     - -65.19
   * - idd_ma
     - 3.274
     - 3.54
     - 3.135
     - 3.735
   * - vcm_err_mv
     - 0.1074
     - 7.53
     - 3.372
     - 5.953
   * - gate_low_v
     - 0.2855
     - 0.4718
     - 0.3311
     - 0.6684
   * - gate_high_v
     - 0.2856
     - 0.4823
     - 0.3362
     - 0.6765
   * - core_ac gain_1g9_db, schematic
     - 30.22
     - 26.46
     - 26.41
     - 31.17
   * - core_ac gain_1g9_db, extracted
     - 27.89
     - 24.4
     - 24.12
     - 28.85

Every row is met at every crossing. The least gain of the block is at ss_bcs, 24.54 dB against 25.56 dB at ss_hot, and the extracted core keeps 24.12 dB there. The dc figures of ss_bcs are those of ss_hot and those of ff_wcs are those of ff_cold, because no passive carries a DC current, so ss_bcs shares the low current of ss_hot (3.135 mA). The offset without mismatch is below 1e-5 mV everywhere. The load gates sit lowest at ss_cold, at 0.29 V, and the common-mode error is largest at ff_hot, 7.53 mV.

The core's layout is drawn from the committed sizes, so the extracted figures are those of the committed core. The model of "Optimiser and design point" reads ss_bcs, with the wiring table and the loops' term, at 23.35 dB.

The core's ideal servo
----------------------

The reference of the loss bench is ``dcamp_core`` with its load gates driven by an ideal servo, as in ``core_ac``. The runs of this section were made at the previous design point and were not repeated at this one. With a tanh drive, 2 of 300 mismatch samples of ``core_ac`` at ff_cold (47 and 251) and 12 of 300 of the loss bench came out with every load gate at vdd and no stage current. That point is no DC solution. The tanh is flat to double precision a few tens of mV from vcm, Newton, gmin and source stepping failed, and ngspice then took the end of a 10 us transient as the operating point, in which a gate behind 1 Mohm and 1 F cannot move.

The servo now drives through an arctangent of the same gain of 1000 at vcm, which keeps a slope at every output, and ``core_ac`` and the loss bench turn the transient fallback off, so a failed operating point voids the run. Both print the summed distance of the six outputs from vcm (servo_error_mv) and stop with an error above 10 mV. ``tests/servo.test`` re-runs the false samples of both benches by their seeds.

Over 300 samples of the loss bench at ff_cold, one sample passed 1.5 dB at a true operating point. The block and the reference core draw their mismatch apart, so a sample's loss mixes the loops' loss with the gain spread of two different cores. The row loop_loss is judged without samples, as the specification writes it.

Not run
-------

- The block is not drawn, so nothing of the block is extracted, and no row of the block is signed off.
- The loss, loop-gain and start-up benches at the crossings, and ``make mc`` at the crossings.
- A run of the bias cell alone at ss_hot, to confirm why the block draws less current there.
- The noise bench and the calibration bench are not built.

dcamp
=====

The block ``dcamp`` is the three gain stages of ``dcamp_core`` with a control loop on each of their six outputs and a bias cell that makes vcm and the loops' bias from ``ibias``. The netlist writer writes it from ``design/dcamp.sizes``, and ``make size`` sizes the bias cell (``sizer/bias.tcl``) and the loops (``sizer/loops.tcl``) together with the stages. Magic Tcl draws the block from the same sizes, with ``dcamp_core`` as its subcell, and every row of the specification is judged on the extracted block, with the resistance of its wiring, at the five corners and over mismatch. Every binding row of the block but one is met after extraction, and the extracted block holds its operating point at the five corners and the four crossings. After extraction the loops' phase margin is below 60 degrees at tt and ff_cold, so its row fails and stays in ``signoff/pending``.

The design point is N = 4, 4, 4 at 3.383 mA of stage current and 28.19 uA/um, with MIM neutralisers on stages 1 and 2 and one replica unit. It meets 22 dB plus a guard band of 1.25 dB at the worst of the five corners and four crossings in the model with the wiring table and the loops' term (23.27 dB at ss_bcs). The guard band was measured at this point over 200 samples, and one more pass of ``make fixed-point`` from it gave the same point. The point, its margins and its passes are in "Optimiser and design point".

The block carries the current that the tool sized. The replica is within 0.22 % and every stage within 1.94 % of N times the replica on the schematic at the five corners and four crossings (``make currents SIM_JOBS=8``). After extraction every stage is more than 2 % off, because the stages' sources and the replica sit at different points of the rails. The model with the loops' term reads the block on the schematic 0.11 to 0.19 dB low at the five corners (``make prediction``).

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
     - cascoded ibias reference and its copy, cascoded PMOS up-mirror, cascode bias, replica, cascoded OTA feed and tail diode, and the vcm decoupling MIM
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

Each loop senses its stage output through Rs into the sensing input of a symmetrical current-mirror OTA, which compares it with vcm. The sensing side's PMOS diode feeds the PMOS that sources into the drive node, so a rising output raises the load gate and lowers the load current, and the loop is negative. The drive charges Cint against vdd, and that node is the gate of the stage's PMOS load. In the layout each loop takes its vdd from its own stage's load ring (see Layout).

.. list-table:: Devices of one loop, sized by ``make size``
   :header-rows: 1

   * - Instance
     - Device
     - Size (um)
     - Function
   * - XRS
     - rhigh
     - 0.5 x 10
     - Rs
   * - XMS, XMR
     - sg13_lv_nmos
     - 4 / 2
     - input pair (sense and vcm)
   * - XMT
     - sg13_lv_nmos
     - 1 / 4
     - tail, a copy of the tail diode in ``dcamp_ref``
   * - XMPU, XMPD, XMPO, XMPC
     - sg13_lv_pmos
     - 3 / 2
     - PMOS mirrors, 1:1
   * - XMNC, XMNO
     - sg13_lv_nmos
     - 0.2 / 8
     - NMOS mirror, 1:1
   * - XCI
     - cap_cmim
     - 38 x 38
     - Cint, top plate on the load gate

A loop takes 1496 um2 of devices, and its tail is one of 12 tail diode units in ``dcamp_ref``. These sizes replace the loop of the previous point (input pair 2/6 um, PMOS mirrors 3/1.5 um, NMOS mirror 1/8 um, 32 tail diode units, Cint a 29 um plate, Rs 0.5/17 um, 912 um2), which held the stage outputs 3.4 to 6 mV above vcm and kept 61.1 degrees at ff_cold on the loop-gain bench. The loop sizing now holds the systematic common-mode error within 2 mV and the common-mode return through vcm, carries the OTA's drain-charge zeros and asks for 64 degrees of phase margin. Only the 0.2/8 um NMOS mirror at few tail units meets the 2 mV, and the faster loops that this gives need the larger Cint. What bounds each choice, and the tool's figures at every corner and crossing, are in "Optimiser and design point", section Loop sizing. The terms of the phase and of the common mode are derived in "Control loop worksheet", section Phase margin and common mode in the tool.

Bias cell
---------

``dcamp_ref`` turns the 20 uA of ``ibias`` into the replica's current and the OTA feed. The NMOS reference and its copy are cascoded, and so is the PMOS up-mirror, so that each mirror's bottom devices see the same drain voltage on both sides. A shift resistor sets the NMOS cascodes' gate and a diode of its own the PMOS cascodes' gate. The up-mirror has one diode unit and seven output units of 40/1 um in 8 fingers. Seven whole units would leave the replica 0.57 % short of its design current of 140.95 uA, so the diode unit's fingers are narrowed to 4.965 um. The replica is one input unit of the stages (5 um, two fingers, L = 0.13 um), diode-connected. One cascoded 4/1 um feed drives a tail diode of 12 units of the OTA's 1/4 um tail, so every OTA tail is a copy of that diode. A 20 by 20 um MIM decouples vcm to vss. The bias cell holds no ideal element. The bench-only cell ``dcamp_bias``, with its ideal feed, stays as the reference bias of ``core_ac``.

The tool sizes the cell (``::sizer::bias::size``) so that every device keeps at least 20 mV of \|Vds\| over Vdsat at every corner and crossing. The committed cell keeps 26 mV at least (the reference's cascode at ff_hot) and takes 2143 um2 of devices (``make size``). The circuit, its headroom, the sizing and the hand calculation of each branch's error are in "Bias cell".

.. list-table:: Replica and stage currents against the sizes, and each stage output's common-mode error, on the schematic (``make currents SIM_JOBS=8``)
   :header-rows: 1

   * - Corner
     - Replica (uA)
     - Replica
     - Stage 1
     - Stage 2
     - Stage 3
     - Error 1 (mV)
     - Error 2 (mV)
     - Error 3 (mV)
   * - tt
     - 141.10
     - +0.10 %
     - +0.05 %
     - +0.94 %
     - +0.94 %
     - 0.97
     - 0.96
     - 0.96
   * - ss_hot
     - 140.87
     - -0.06 %
     - -0.02 %
     - -0.41 %
     - -0.41 %
     - -0.46
     - -0.45
     - -0.45
   * - ff_cold
     - 141.26
     - +0.22 %
     - +0.09 %
     - +1.94 %
     - +1.93 %
     - 1.87
     - 1.86
     - 1.86
   * - sf
     - 141.10
     - +0.11 %
     - +0.04 %
     - +0.92 %
     - +0.91 %
     - 0.95
     - 0.94
     - 0.94
   * - fs
     - 141.09
     - +0.10 %
     - +0.05 %
     - +0.96 %
     - +0.95 %
     - 0.98
     - 0.98
     - 0.98
   * - ss_cold
     - 140.84
     - -0.08 %
     - -0.04 %
     - -0.88 %
     - -0.88 %
     - -0.86
     - -0.86
     - -0.86
   * - ff_hot
     - 141.09
     - +0.10 %
     - +0.09 %
     - +1.42 %
     - +1.41 %
     - 1.53
     - 1.52
     - 1.52
   * - ss_bcs
     - 140.85
     - -0.07 %
     - -0.02 %
     - -0.41 %
     - -0.41 %
     - -0.46
     - -0.45
     - -0.45
   * - ff_wcs
     - 141.23
     - +0.20 %
     - +0.09 %
     - +1.94 %
     - +1.93 %
     - 1.87
     - 1.86
     - 1.86

The replica is against its design current of 140.95 uA, and each stage against N times the replica's own current. ``make currents`` fails when either is more than 2 % off. Stages 2 and 3 follow the previous stage's common-mode error, about 1 % a mV, so they are the least held, at 1.94 % at ff_cold and ff_wcs. The first bias cell, without cascodes, ran its NMOS copy in triode at ss_hot and drew 3.135 mA there against 3.561 mA at tt, and its loops lifted stages 2 and 3 by up to 7.4 %. Neither holds now, and the block draws 3.552 to 3.628 mA over the nine points on the dc bench (Results and Crossings below).

By the W/L ratios of the sizes the feed carries 2.014 uA (4 um against the diode unit's 39.72 um) and each of the 12 tails 167.8 nA. The bias cell's report of ``make size`` gives the feed 2.034 to 2.052 uA, and the bias run of the loop sizing gives each tail 175.2 to 194.7 nA, 1.04 to 1.16 times its share, mostly because the tails' drains sit at the pairs' common nodes above the tail diode's. The first cell's narrow, uncascoded 0.3 um feed had given the tails 1.15 to 1.53 times their share.

Layout
------

Magic Tcl draws the layout from the sizes (``make layout``). ``layout/dcamp_core.tcl`` draws the core alone and ``layout/dcamp.tcl`` the block, and both source ``layout/lib.tcl``, the shared primitives (rectangles, vias and stacks, pins, the kit's rules, devices from the kit's generators, MIMs, tap rings and the rhigh). Each cell has its own file: ``core.tcl``, ``loop.tcl``, ``ref.tcl`` and ``top.tcl``. ``layout/rhigh_marks.py`` then adds to every rhigh the nSD and EXTBlock layers that Magic leaves out.

.. list-table:: Cells as drawn
   :header-rows: 1

   * - Cell
     - Size (um)
     - Contents
   * - ``dcamp_core``
     - 31.52 x 15.90
     - the three stages, unchanged, placed at the origin of the block
   * - ``dcamp_loop``
     - 39.20 x 40.46
     - the OTA under its Cint, in three rings: the input pair (dummy, XMR, XMS, XMS, XMR, dummy, each side two fingers of 2 um) with the tail, the NMOS mirror (dummy, XMNC, XMNO, dummy) and the four PMOS mirrors (dummy, PU, PD, PC, PO, dummy, each two fingers of 1.5 um)
   * - ``dcamp_ref``
     - 112.37 x 48.87
     - the up-mirror in half units with the diode unit in the middle and its cascodes above each bottom, the reference and its copy (A A B B B B A A, fingers of 1.5 um) with the cascodes (A B B A), the tail diode units, the shift resistor, the vcm decoupling MIM over the mirror rows, and the replica at the edge that faces the core
   * - ``dcamp``
     - 181.45 x 165.19
     - the core, the bias cell mirrored so that its replica faces the core, the loops of stages 1 and 3 in a row above, those of stage 2 in a row below, flipped, and a channel of metal3 tracks between each row and the middle band

Each stage output is tapped on metal4 beyond the neutralisers and the load gates' pins, and its Rs (the kit's rhigh, straight, 0.5 by 10 um) stands just outside the core, so that the RF node carries only the tap and the resistor's near head. A tap that would come within the metal4 spacing of a load gate's riser steps along its bus to the nearest clear place, which other scale sets need (a top cell at N = 4, 4, 6 put the outn tap on pg3p's riser). The far end, the sense node, runs to its loop on the channel. The loops' ports lie clear of the bias cell's ports and the links between the channels, so that the tracks can be stacked in one order. The core's vss leaves through metal1 tabs with a via array at every level at both ends of the input band's ring, and its vdd through tabs on the rail between the upper loads and below the lower load. The first drawing had one stack of single vias a rail, about 13 ohm for vss and 9 ohm for vdd, which cost 3.3 dB at ss_hot with resistance. With the supply resistance of that netlist set to zero the gain came back to 24.05 dB, and the vss path alone made 2.0 dB of it (ngspice on copies of the extracted run's deck). The via arrays brought the gain from 20.85 to 23.45 dB.

The loops of each stage take vdd on a metal3 track of their own (loop_vdd1, loop_vdd2 and loop_vdd3) from a via stack on the inner corner of that stage's load ring, next to the loads' sources. The corner lies on the ring's left side bar, or on its right one where a riser on the left would pass under a loop's port or beside a tap, and all three stages take the left one. A riser under a loop's port would force that port's track above its own, and under a loop's vss port it would lift the vss track off the bottom of the channel, lengthen the core's vss riser and cost the stages' current. A loop draws about twice its tail current, under 0.4 uA, so the track adds no drop of its own. The core's rails drop 13 to 15 mV from the vdd pin to the loads' sources at tt (the operating point of the hold bench), and the drop moves with the stage currents. A loop fed from the channel's vdd track would hold its load gate against a point above that drop, so the drop would enter the load's Vsg and close a second path around the loop that the schematic does not have.

The sign-off run passes drc, lvs (ports, wiring and device sizes) and pex on both cells. The guard-ring check finds 40 transistor groups in the block, every one in its ring (``make rings``). Dummies have their gate and both sides on one net, so that LVS drops them, which for the input pair and the NMOS mirror is a signal net (down, copy and gate), not the rail.

The block is 29974 um2, against the stretch row's 10000 um2. The six Cint plates alone take 8660 um2, and the lower right corner beside the two lower loops is empty.

.. list-table:: Wiring of the stage nodes in fF, core alone and in the block (``make node-wiring``)
   :header-rows: 1

   * - Node
     - Core
     - Block
     - Added
   * - inp, inn
     - 3.59, 3.89
     - 4.21, 4.64
     - 0.62, 0.75
   * - n1p, n1n
     - 13.12, 12.90
     - 13.89, 13.80
     - 0.77, 0.90
   * - n2p, n2n
     - 11.67, 11.71
     - 12.40, 12.58
     - 0.73, 0.87
   * - outp, outn
     - 8.03, 7.59
     - 8.76, 8.38
     - 0.73, 0.79

The wiring table of the gain model (``make wiring``) is fitted on the core alone, so it leaves out these 0.6 to 0.9 fF a node of taps and Rs heads.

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
   * - hold
     - dcamp
     - hold_cm_mv, the output common mode's error from vcm farthest from zero, and hold_diff_mv, the output difference peak to peak, both over the last 10 us of a 20 us transient from the operating point with a 1 uV differential step at 0.5 us

The ac, dc and loss benches take an operating point, which is an equilibrium whether it is stable or not, so the hold bench checks that the block stays there. Its rows hold_cm and hold_diff bound the common mode within 50 mV of vcm, as cm_error does, and the difference within 1 mV peak to peak, far above a still block's numerical floor (about 5e-5 mV) and far below a cycle of the loops. ``tests/hold.test`` runs the deck on ideal outputs of known swing.

The startup bench judges settling against the DC operating point, not against its own last value, and a run that ends more than 5 mV away reads as the whole 150 us run, so it fails the row. It integrates with Gear's method, because the trapezoidal rule stopped on a too small timestep in one ff_cold sample while an output fell from the rail. Its step is held to 20 ns, because the last stage's output rises from the rail to vcm in about 20 ns at ff_cold, and with a 100 ns step the timestep collapsed there in 2 of 40 mismatch samples (Start-up over mismatch).

Results after extraction
------------------------

The block's rows are from ``signoff run signoff/dcamp.toml`` on the extracted block with resistance, at the committed sizes and layout, in the run of 24 December 2026 that this item made (spec took 1333 s on 8 cores). The core is extracted with resistance too, so that both halves of the loss bench carry their wiring's resistance. The loop-gain bench runs on the schematic (``signoff sim signoff/dcamp.toml loopgain --schematic --samples 0 -j 5``). A loop of the extracted block, broken between its stage output and its Rs, keeps less than 60 degrees at tt and ff_cold, so the row fails there.

.. list-table:: Rows at the five corners, extracted
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - Limit
   * - gain_1g9 (dB)
     - 25.78
     - 23.44
     - 27.09
     - 25.97
     - 25.83
     - at least 22
   * - gain_10k (dB)
     - -71.08
     - -60.19
     - -86.31
     - -71.47
     - -70.75
     - at most -20
   * - supply_current (mA)
     - 3.675
     - 3.632
     - 3.707
     - 3.675
     - 3.676
     - at most 5.0
   * - cm_error (mV)
     - 0.82
     - -0.65
     - 1.73
     - 0.80
     - 0.82
     - within 50
   * - loop_loss (dB)
     - 1.33
     - 0.97
     - 1.40
     - 1.33
     - 1.33
     - at most 1.5
   * - startup (us)
     - 23.5
     - 28.6
     - 19.2
     - 22.7
     - 24.4
     - at most 100
   * - hold_cm (mV)
     - 0.82
     - -0.65
     - 1.73
     - 0.80
     - 0.82
     - within 50
   * - hold_diff (mV)
     - 2.3e-5
     - 1.2e-5
     - 5.8e-5
     - 4.3e-5
     - 2.7e-5
     - at most 1
   * - loop_phase_margin (deg), schematic
     - 72.41
     - 78.51
     - 64.47
     - 71.95
     - 72.59
     - at least 60

gain_1g9_125c, a stretch row, gives 22.03 dB at ss_hot and 125 C. The loss row has 0.10 dB of margin at ff_cold, and gain_1g9 1.44 dB at ss_hot. The model with the loops' term and the wiring table reads the extracted block 0.06 to 0.70 dB high, most at ss_hot (``make prediction``), partly because its wiring table leaves out the taps.

.. list-table:: Rows over 40 mismatch samples, extracted
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Limit
   * - supply_current_mc (mean plus 3 sigma)
     - 4.123 mA
     - ff_cold
     - at most 5.0 mA
   * - cm_error_mc (every sample)
     - -4.48 mV
     - tt, sample 34
     - within 50 mV
   * - offset_3sigma (mean plus 3 sigma)
     - 14.76 mV
     - ss_hot
     - within 20 mV
   * - cm_error_mc_corners (stretch, every sample at every corner)
     - -6.09 mV
     - ss_hot, sample 34
     - within 50 mV
   * - gain_1g9_mc (stretch, mean less 3 sigma)
     - 22.47 dB
     - ss_hot
     - at least 22 dB

The offset's mean plus 3 sigma grew from 11.53 mV on the schematic to 14.76 mV. From a dead supply the extracted block settles in 19.2 to 28.6 us, at most 0.3 us later than the schematic at each corner, and ss_hot is the slowest. After a 1 uV differential step it holds its operating point. The output common mode stays at its dc figure, and the outputs' difference moves by at most 6e-5 mV peak to peak, the numerical floor of the transient.

Resistance against capacitance alone, at ss_hot without samples (``signoff sim`` with the cell's parasitics set to "c" in a scratch copy of the configuration):

.. list-table::
   :header-rows: 1

   * - Netlist
     - gain_1g9 (dB)
   * - dcamp, capacitance only
     - 24.10
   * - dcamp, with resistance
     - 23.44
   * - dcamp_core (core_ac), capacitance only
     - 24.79
   * - dcamp_core (core_ac), with resistance
     - 23.78

With the resistance of one group of nets set to zero at a time in a copy of the extracted deck of the layout before the loops' own supply tracks (23.45 dB at ss_hot), the block's gain at ss_hot rises by 0.39 dB (vss), 0.20 dB (vdd), 0.28 dB (the load gates' nets) and 0.25 dB (the signal nets), so no one group carries the rest of the loss.

Results on the schematic
------------------------

These figures are on the schematic at the committed sizes, from ``signoff run signoff/dcamp.toml`` before the block was drawn (its ROW/schematic items), except loop_loss and startup. The loss bench instantiates ``dcamp_core`` beside ``dcamp``, and in ``signoff run`` its cells file holds the extracted ``dcamp_core`` ahead of the schematic one inside ``dcamp``. ngspice keeps the first definition, so the run's loop_loss/schematic item takes the extracted core in both halves and reads lower (0.42 to 0.52 dB). The loss below is wholly on the schematic, and it and the start-up are from the runs after the loss bench's servo was clipped and the start-up bench's step held to 20 ns (``signoff sim signoff/crossings.toml loss startup --schematic --corner tt,ss_hot,ff_cold,sf,fs,ss_cold,ff_hot,ss_bcs,ff_wcs --samples 0 -j 8``). ``tests/loss.test`` holds the loss on the schematic to the row at every corner.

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
     - 28.68
     - 26.70
     - 29.57
     - 28.99
     - 28.62
     - at least 22
   * - gain_10k (dB)
     - -69.25
     - -59.81
     - -80.68
     - -69.58
     - -68.97
     - at most -20
   * - supply_current (mA)
     - 3.600
     - 3.563
     - 3.628
     - 3.600
     - 3.601
     - at most 5.0
   * - cm_error (mV)
     - 0.96
     - -0.45
     - 1.86
     - 0.94
     - 0.98
     - within 50
   * - loop_loss (dB)
     - 0.58
     - 0.65
     - 0.54
     - 0.60
     - 0.55
     - at most 1.5
   * - startup (us)
     - 23.2
     - 28.5
     - 19.0
     - 22.4
     - 24.1
     - at most 100
   * - loop_phase_margin (deg)
     - 72.4
     - 78.5
     - 64.5
     - 72.0
     - 72.6
     - at least 60
   * - loop_ugf (kHz)
     - 1313
     - 760
     - 2244
     - 1342
     - 1306
     - printed

Every row is met at every corner. The gain at ss_hot and 125 C is 25.29 dB (stretch row gain_1g9_125c). The load gates sit at 0.310 V (ss_hot) to 0.678 V (ff_cold), from the dc bench's gate_low_v and gate_high_v at the five corners of the same run.

The block now draws its sized current at every corner, 3.563 mA at ss_hot against 3.600 mA at tt, where the first bias cell drew 3.135 mA against 3.561 mA. Its gain at ss_hot, 26.70 dB, is 0.14 dB above the model with the loops' term, where it was 1.00 dB below ("Optimiser and design point", section Model against the block). The common-mode error is at most 1.86 mV (ff_cold), against 5.95 mV at the previous point, because the loop sizing holds the systematic error within 2 mV.

The loss reads 0.54 to 0.65 dB at the five corners, against 0.16 to 0.33 dB at the previous point. The loops then held every stage output 3.4 to 6 mV above vcm, which raised the next stage's current and won back part of the loss. With the outputs within 2 mV of vcm the model's loops' term of 0.62 to 0.68 dB is 0.96 to 1.25 times the bench's loss (the loops' term from ``make prediction``), and ``tests/loss.test`` term-1, which holds the term within 0.8 to 2.0 times the bench's loss, now passes and has left the list of misses.

The row loop_phase_margin keeps 64.47 degrees at ff_cold, 1.47 degrees above the 63 degrees that the loops are sized to keep on this bench for the wiring that the layout will add on the OTA's inner nodes. The tool reads 64.5 degrees there ("Optimiser and design point", section Loop sizing).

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
     - 72.57
     - 72.77
     - 72.41
     - 1312.8
     - 1310.4
     - 1311.0
   * - ss_hot
     - 78.64
     - 78.69
     - 78.51
     - 758.4
     - 759.6
     - 759.8
   * - ff_cold
     - 64.73
     - 65.13
     - 64.47
     - 2244.2
     - 2238.3
     - 2240.3
   * - sf
     - 72.12
     - 72.32
     - 71.95
     - 1342.0
     - 1339.4
     - 1340.1
   * - fs
     - 72.75
     - 72.94
     - 72.59
     - 1305.7
     - 1303.2
     - 1303.9

Every loop's margin is within 0.7 degrees of the others at each corner, and ff_cold is the least, as the architecture expected. The probe with its breaks closed rests at the block's operating point (closed_op_mv below 2e-6 mV) and gives the block's gain at 1.9 GHz (closed_gain_db of 0) at every one of the nine points (``signoff sim signoff/crossings.toml ac dc loss loopgain startup --schematic --corner tt,ss_hot,ff_cold,sf,fs,ss_cold,ff_hot,ss_bcs,ff_wcs --samples 0 -j 8``), and ``tests/probe.test`` holds this at tt and ss_hot.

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
     - 4.134
     - 4.043
     - 4.217
     - 4.131
     - 4.138
     - at most 5.0
   * - cm_error_mc, every sample (mV)
     - -3.63 to 4.51
     -
     -
     -
     -
     - within 50
   * - cm_error_mc_corners, every sample (mV)
     - -3.63 to 4.51
     - -5.05 to 2.92
     - -2.71 to 5.47
     - -3.64 to 4.40
     - -3.62 to 4.61
     - within 50 (stretch)
   * - offset_3sigma, mean less and plus 3 sigma (mV)
     - -10.15, 10.79
     - -10.89, 11.53
     - -9.65, 10.27
     - -10.30, 10.95
     - -10.03, 10.66
     - within 20
   * - offset mean (mV)
     - 0.32
     - 0.32
     - 0.31
     - 0.32
     - 0.32
     -
   * - offset 3 sigma (mV)
     - 10.47
     - 11.21
     - 9.96
     - 10.63
     - 10.34
     -
   * - gain_1g9_mc, mean less and plus 3 sigma (dB)
     -
     - 25.31, 27.91
     -
     -
     -
     - at least 22 (stretch)

cm_error_mc runs at tt only, as the specification writes it, so cm_error_mc_corners, a stretch row of our own, takes every corner. gain_1g9_mc is our stretch row for the gain at the corner that sets the guard band. Its two values give a mean of 26.61 dB and a sigma of 0.43 dB at ss_hot, against the 0.417 dB of one replica unit over 200 samples in the guard file.

The current's mean plus 3 sigma is at most 4.217 mA (ff_cold), 0.78 mA under 5.0 mA. The offset's mean plus 3 sigma reaches 11.53 mV at ss_hot, against a limit of 20 mV either way. The output offset is the difference of the two last-stage OTAs, so its sigma of 3.32 to 3.74 mV over 40 samples is 2.35 to 2.64 mV an OTA. The 200 samples of ``make mc`` below give 4.018 to 4.292 mV, 2.84 to 3.03 mV an OTA, against the 3.3 mV budget of "sunstage-sizer architecture" (section Merged control loop) and the tool's 2.94 to 3.29 mV over the corners and crossings. The 40-sample sigma lies 13 to 17 % below the 200-sample one, within two standard errors of a 40-sample sigma (11.3 % each).

Monte Carlo
-----------

``make mc N=200`` runs the dc bench over N mismatch samples (default 200) at each corner of CORNERS (default all five), each in ``build/mc/CORNER``, through ``signoff sim``, outside CI. For idd_ma, vcm_err_mv and vos_mv it prints the mean, sigma, mean plus 3 sigma, least and greatest, with the number of samples used and the number that failed. The figures are read from each sample's ngspice log, and the mean and 3 sigma of idd_ma and vos_mv must agree within 1e-6 with signoff's own rows supply_current_mc and offset_3sigma. A failed sample is counted, printed and fails the target, because signoff then voids its sampled rows.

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
     - 3.589
     - 0.1833
     - 4.139
     - 3.131
     - 4.105
   * - tt
     - vcm_err_mv
     - 0.9521
     - 2.052
     - 7.107
     - -4.214
     - 6.299
   * - tt
     - vos_mv
     - -0.02689
     - 4.141
     - 12.4
     - -10.75
     - 14.05
   * - ss_hot
     - idd_ma
     - 3.553
     - 0.1665
     - 4.052
     - 3.136
     - 4.012
   * - ss_hot
     - vcm_err_mv
     - -0.4727
     - 2.173
     - 6.047
     - -5.848
     - 4.595
   * - ss_hot
     - vos_mv
     - -0.03104
     - 4.292
     - 12.85
     - -11.12
     - 13.86
   * - ff_cold
     - idd_ma
     - 3.617
     - 0.2006
     - 4.218
     - 3.114
     - 4.187
   * - ff_cold
     - vcm_err_mv
     - 1.855
     - 1.949
     - 7.702
     - -3.068
     - 7.349
   * - ff_cold
     - vos_mv
     - -0.01793
     - 4.018
     - 12.04
     - -10.25
     - 14.02
   * - sf
     - idd_ma
     - 3.589
     - 0.183
     - 4.138
     - 3.13
     - 4.102
   * - sf
     - vcm_err_mv
     - 0.9248
     - 2.078
     - 7.159
     - -4.286
     - 6.136
   * - sf
     - vos_mv
     - -0.02672
     - 4.161
     - 12.46
     - -10.81
     - 13.85
   * - fs
     - idd_ma
     - 3.59
     - 0.1844
     - 4.143
     - 3.131
     - 4.11
   * - fs
     - vcm_err_mv
     - 0.9671
     - 2.028
     - 7.052
     - -4.148
     - 6.445
   * - fs
     - vos_mv
     - -0.02708
     - 4.128
     - 12.36
     - -10.66
     - 14.23

No sample failed. The mean plus 3 sigma of the current is at most 4.218 mA (ff_cold), and no sample exceeds 4.187 mA. At ss_hot the mean is 3.553 mA, 0.036 mA below tt, where the first bias cell gave 0.43 mA below. The offset's mean is within 0.04 mV of zero at every corner, and every sample lies within 14.23 mV. The common mode's mean plus 3 sigma is at most 7.70 mV (ff_cold), and every sample lies within 7.35 mV.

Start-up over mismatch
----------------------

``make startup-mc`` runs the startup bench over 40 mismatch samples at ff_cold and ss_hot (``signoff sim signoff/startup_mc.toml startup --schematic --samples 40``), outside CI. Every sample settled to its own operating point, with at most 0.00061 mV left at the end of the run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling over 40 samples (us)
   * - ff_cold
     - 17.942 to 21.032
   * - ss_hot
     - 27.352 to 30.887

The row startup_mc is met with 30.887 us at ss_hot, sample 18, against 100 us. The first run at this point, with the bench's step at 100 ns, lost 2 of the 40 ff_cold samples to a timestep collapse on node ibias (sample 2 at 6.1 us, and one more), so signoff left startup_mc unmeasured. The step is now held to 20 ns (see Benches), and the run above is the one after that change. The real loops showed no state like the false point of the ideal servo (see below) in these 80 samples.

Crossings
---------

The five corners of the specification pair slow transistors with slow passives when hot and fast transistors with fast passives when cold. The specification's range (1.08 to 1.32 V, -40 to 85 C) also holds the crossings of these, and ``signoff/crossings.toml`` adds them as corners to the block's own configuration. The optimiser, the bias cell sizing and the loop sizing judge every candidate at them too. Where the specification leaves a setting open, we chose the one that makes each crossing the hard case it names:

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

At the committed sizes, ``make crossings SIM_JOBS=8`` gave the following, the core's layout drawn first. The figures are those of each run's values.csv as the target prints them.

.. list-table:: Figures at the crossings (``make crossings SIM_JOBS=8``)
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
     - ss_bcs
     - ff_wcs
   * - gain_1g9_db
     - 29.66
     - 25.73
     - 25.51
     - 30.86
   * - gain_10k_db
     - -69.53
     - -69.35
     - -64.87
     - -75.6
   * - idd_ma
     - 3.552
     - 3.611
     - 3.563
     - 3.627
   * - vcm_err_mv
     - -0.8555
     - 1.521
     - -0.451
     - 1.859
   * - gate_low_v
     - 0.272
     - 0.4721
     - 0.3096
     - 0.6751
   * - gate_high_v
     - 0.2733
     - 0.4742
     - 0.3103
     - 0.6776
   * - core_ac gain_1g9_db, schematic
     - 30.23
     - 26.48
     - 26.42
     - 31.18
   * - core_ac gain_1g9_db, extracted
     - 27.9
     - 24.42
     - 24.13
     - 28.87

Every row is met at every crossing. The least gain of the block is at ss_bcs, 25.51 dB against 26.70 dB at ss_hot, and the extracted core keeps 24.13 dB there. The dc figures of ss_bcs are those of ss_hot and those of ff_wcs are those of ff_cold, because no passive carries a DC current. The offset without mismatch is below 1e-6 mV everywhere. The load gates sit lowest at ss_cold, at 0.272 V, and the common-mode error is largest at ff_wcs, 1.86 mV.

The loss, loop-gain and start-up benches ran at the crossings too, in the same nine-point runs as the five corners (``signoff sim signoff/crossings.toml ac dc loss loopgain startup --schematic --corner tt,ss_hot,ff_cold,sf,fs,ss_cold,ff_hot,ss_bcs,ff_wcs --samples 0 -j 8``, and the same command with ``loss startup`` after the two bench changes for loop_loss and startup).

.. list-table:: Loop rows at the crossings
   :header-rows: 1

   * - Row
     - ss_cold
     - ff_hot
     - ss_bcs
     - ff_wcs
     - Limit
   * - loop_phase_margin (deg)
     - 75.96
     - 72.75
     - 76.22
     - 68.24
     - at least 60
   * - loop_ugf (kHz)
     - 1191
     - 1152
     - 919
     - 1867
     - printed
   * - loop_loss (dB)
     - 0.57
     - 0.75
     - 0.90
     - 0.35
     - at most 1.5
   * - startup (us)
     - 31.9
     - 16.2
     - 23.6
     - 22.9
     - at most 100

The least phase margin of the nine points stays at ff_cold (64.47 degrees), and ff_wcs follows at 68.24 degrees. The loss is largest at ss_bcs, 0.90 dB, where the loop sizing's own figure is 0.86 dB against its limit of 0.9 dB, so the 1.5 dB row keeps 0.60 dB there for the wiring of the loop taps. Before the servo's error was clipped, the loss bench failed at ff_wcs on an overflow (see The core's ideal servo).

The hold bench ran on the extracted block at the crossings (``signoff sim signoff/crossings.toml hold --corner ss_cold,ff_hot,ss_bcs,ff_wcs --samples 0``), and the block holds its operating point at each:

.. list-table:: Hold rows at the crossings, extracted
   :header-rows: 1

   * - Row
     - ss_cold
     - ff_hot
     - ss_bcs
     - ff_wcs
     - Limit
   * - hold_cm (mV)
     - -1.02
     - 1.36
     - -0.65
     - 1.73
     - within 50
   * - hold_diff (mV)
     - 1.2e-5
     - 2.4e-5
     - 1.2e-5
     - 3.5e-5
     - at most 1

A sweep of the tt, ss_hot and ff_cold corners over -40, 27 and 85 C and 1.08, 1.2 and 1.32 V, 27 points, keeps hold_cm within -1.02 to 2.62 mV and hold_diff below 6.6e-5 mV (``signoff sim signoff/dcamp.toml hold --corner tt,ss_hot,ff_cold --at temp=-40,27,85 --at vdd=1.08,1.2,1.32 --samples 0``).

The model of "Optimiser and design point" reads ss_bcs, with the wiring table and the loops' term, at 23.27 dB. The block less the core's own extraction loss at each point (core_ac on the schematic less extracted, here and in ``make prediction``) would read 24.14 dB at ss_hot, 23.67 dB at ff_hot and 23.22 dB at ss_bcs before any loop tap is drawn. Drawn and extracted with resistance, the block gives 23.44 dB at ss_hot (Results after extraction).

The core's ideal servo
----------------------

The reference of the loss bench is ``dcamp_core`` with its load gates driven by an ideal servo, as in ``core_ac``. The runs of this section were made at the previous design point and were not repeated at this one. With a tanh drive, 2 of 300 mismatch samples of ``core_ac`` at ff_cold (47 and 251) and 12 of 300 of the loss bench came out with every load gate at vdd and no stage current. That point is no DC solution. The tanh is flat to double precision a few tens of mV from vcm, Newton, gmin and source stepping failed, and ngspice then took the end of a 10 us transient as the operating point, in which a gate behind 1 Mohm and 1 F cannot move.

The servo now drives through an arctangent of the same gain of 1000 at vcm, which keeps a slope at every output, and ``core_ac`` and the loss bench turn the transient fallback off, so a failed operating point voids the run. Both print the summed distance of the six outputs from vcm (servo_error_mv) and stop with an error above 10 mV. ``tests/servo.test`` re-runs the false samples of both benches by their seeds.

The loss bench clips the servo's input at 100 V either way. At the committed point a first Newton step at ff_wcs put about 1e180 V on an output, the arctangent's derivative overflowed and the run was void. The clip lies far outside any operating point, and the loss bench has since run at all nine points.

Over 300 samples of the loss bench at ff_cold, one sample passed 1.5 dB at a true operating point. The block and the reference core draw their mismatch apart, so a sample's loss mixes the loops' loss with the gain spread of two different cores. The row loop_loss is judged without samples, as the specification writes it.

Not run
-------

- The extracted block at the crossings, but for the hold bench (``make crossings`` runs the block on the schematic and only the core extracted), and ``make perturb-extracted`` at the committed point.
- The three faults on rows, open_cint_gain_10k, half_width and loop_vdd_on_track, run only with ``signoff run --release``, because a fault on a row needs a clean run of the specification beside its own. loop_vdd_on_track, planted in a copy with ``patch -p1`` and run alone (``signoff sim signoff/dcamp.toml hold --corner tt,ff_cold --samples 0``), fails hold_diff with 53.6 mV at tt and 246.9 mV at ff_cold. Run alone, outside the sign-off run, open_cint_gain_10k survives, as design review R9 analyses (-86.3 dB at 10 kHz at tt with every Cint open, against -20 dB, while the gain at 1.9 GHz falls from 25.8 to 20.2 dB). half_width cannot be drawn: at scale 2 the last stage's outn bus lies under its load gates' pins and leaves no room for its tap. The model gives it 19.95 dB at ss_hot, below 22 dB.
- The loop-gain bench is not part of the sign-off run on the extracted block. Broken between a stage output and its Rs, the extracted loops keep less than 60 degrees at tt and ff_cold.
- The design point was not regenerated with the extracted block's figures: the guard band's model-error term, the loop sizing's 0.6 dB allowance for the taps (design review U1) and the wiring table are still those of the schematic and of the core alone. A trial that took them from the extracted block gave a point that was not yet its own fixed point and left the loss row 0.04 dB of margin after extraction (design review U1 and U4).
- ``make mc`` and ``make startup-mc`` at the crossings, and the sampled rows of ``signoff run`` there.
- The runs of the ideal servo's false points, which were made at an earlier design point.
- The noise bench and the calibration bench are not built.

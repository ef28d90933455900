Optimiser and design point
==========================

``make size`` writes ``design/dcamp.sizes`` with ``sizer/optimise.tcl``. It looks for the least stage current whose gain at 1.9 GHz reaches 22 dB plus the guard band G at the worst of the five corners and the four crossings of the specification, within the cap that the current's spread leaves under 5.0 mA. Each candidate is judged through the gain model ("Gain model") with the wiring table and the loops' term on every stage output. The bias cell is then sized for the design's density and replica count by ``sizer/bias.tcl`` ("Bias cell"), the loops for those stages by ``sizer/loops.tcl``, and the steps are repeated until the loop no longer changes. The committed sizes are held equal to a fresh build by a [[rebuilt]] entry, and the core is drawn, netlisted and signed off from them.

Design point
------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Stage current
     - 3.383 mA
   * - Scales N1, N2, N3
     - 4, 4, 4
   * - Unit
     - 5 um in 2 fingers, L = 0.13 um, input and load
   * - Density, overdrive at tt
     - 28.19 uA/um, 0.175 V
   * - Neutralisers
     - MIM on stages 1 and 2, 2.5472 fF a unit
   * - Replica
     - 1 unit, 140.95 uA at the design density, fed by a 1 to 7 up-mirror with trimmed diode units
   * - Current with the replica
     - 3.524 mA
   * - Budget cap at these scales
     - 3.976 mA of stage current
   * - Loop
     - input pair 4/2 um, PMOS mirrors 3/2 um, NMOS mirror 0.2/8 um, tail 1/4 um fed from 12 diode units, Cint a 38 um plate, Rs 0.5 by 10 um, 1496 um2
   * - Bias cell
     - cascoded reference and up-mirror, 2143 um2 of devices, least saturation margin 26 mV
   * - Area of the core
     - 501.17 um2 (``signoff run signoff/dcamp.toml``)

These figures are from the ``make size`` of the last pass of ``make fixed-point`` (``tclsh sizer/sizer.tcl fixed-point -samples 200 -jobs 8``), which wrote the committed sizes, unless noted. The current with the replica is the stage current and one replica unit at the design density, the sum that ``make size`` weighs. On the schematic the block draws 3.600 mA at tt with every branch of its bias cell and its loops, and 3.552 to 3.628 mA over the nine points, with the replica within 0.22 % and every stage within 1.94 % of the sizes ("dcamp on the schematic", sections Bias cell and Results). ``make size`` took 365.4 s.

.. list-table:: Margins of the design point, the least first (``make size``)
   :header-rows: 1

   * - Constraint
     - Margin
   * - stage 1 scale over the least drawable
     - 0.000 units
   * - stage 2 scale over the least drawable
     - 0.000 units
   * - worst-corner gain over the goal
     - 0.022 dB
   * - load gate inside the loop amplifier's range
     - 0.121 V
   * - load saturation, \|Vds\| over Vdsat
     - 0.124 V
   * - stage 3 scale over the least drawable
     - 2.000 units
   * - stage 1 MIM over the smallest plate
     - 3.869 fF
   * - stage 2 MIM over the smallest plate
     - 3.869 fF

The design is bound by the gain goal at ss_bcs, which it passes by 0.022 dB, and by the least scale that a MIM stage can draw, since stages 1 and 2 sit at 4. The loads keep 0.124 V of \|Vds\| over Vdsat and their gates 0.121 V inside the loop amplifier's range at every corner and crossing.

.. list-table:: Gain at 1.9 GHz in dB of the design point in the model, with the wiring table and the loops' term (``make size``)
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - ss_cold
     - ff_hot
     - ss_bcs
     - ff_wcs
   * - Gain
     - 26.11
     - 24.14
     - 27.15
     - 26.39
     - 26.08
     - 27.06
     - 23.47
     - 23.27
     - 28.06

The guard band at one replica unit is 1.25 dB, so the goal is 23.25 dB. The least gain is at ss_bcs (slow transistors with fast passives), and ff_hot follows at 23.47 dB. Both are crossings, so the design point would be lower without them.

Guard band
----------

G is three times the sigma of the gain at 1.9 GHz over mismatch samples at ss_hot, for the design's count of replica units, plus the model's largest excess over the block's ac bench on the schematic at the five corners and the four crossings. A model that reads below the block adds nothing. The model carries the loops' term, so the loops' loss is inside the modelled gain and is not counted again.

``make guard`` measures both terms on the block's schematic at the committed sizes, outside CI. It runs the ac bench over 200 samples at ss_hot for one to four replica units (``signoff sim signoff/dcamp.toml ac --schematic --corner ss_hot --samples 200`` on netlists written for each count), because a sigma over 40 samples scatters by about 11 %. The model's error comes from the ac bench without samples at the nine corners and crossings (``signoff sim signoff/crossings.toml ac --schematic --corner tt,ss_hot,ff_cold,sf,fs,ss_cold,ff_hot,ss_bcs,ff_wcs --samples 0``) on the netlists built from the committed sizes. Without ``--samples 0`` the corner list would also run the 40-sample row gain_1g9_mc at every one of the nine points. The stretch row gain_1g9_125c still runs at each point at 125 C, since ``signoff sim`` runs every row of the bench, and the guard band does not read it. A failed run, a missing sample or a row that fails fails ``make guard``. GUARD_SAMPLES sets the sample count, and GUARD_DIR and GUARD_FILE move a trial run away from build/guard and the committed file.

``design/dcamp.guard`` records the point that it was measured at, and then each figure with the run that made it. ``make size`` reads the file, and the loader fails on a missing or garbled field.

.. list-table:: Fields of the guard file
   :header-rows: 1

   * - Field
     - Content
   * - scales
     - the three stage scales of the sizes measured
   * - density_ua_um
     - their density in uA/um
   * - replica_units
     - their count of replica units, which is the chosen count for ``make size``
   * - samples
     - samples behind each sigma
   * - sigma_db_1 to sigma_db_4
     - the gain's sigma in dB at one to four replica units, with its run
   * - model_error_db
     - the model's largest excess over the block in dB, with its run

.. list-table:: Committed terms of the guard band (``make guard`` in the last pass of ``make fixed-point``, at N = 4, 4, 4 and 28.19 uA/um with one replica unit, 200 samples a count)
   :header-rows: 1

   * - Figure
     - Value (dB)
     - Run
   * - sigma_db_1
     - 0.4165
     - gain_1g9_db of ac over 200 samples at ss_hot, 1 replica unit (build/guard/sigma_1)
   * - sigma_db_2
     - 0.2891
     - the same, 2 replica units (build/guard/sigma_2)
   * - sigma_db_3
     - 0.2741
     - the same, 3 replica units (build/guard/sigma_3)
   * - sigma_db_4
     - 0.2474
     - the same, 4 replica units (build/guard/sigma_4)
   * - model_error_db
     - -0.1100
     - model with the loops' term against ac on the schematic, largest at ss_bcs (build/guard/block/spec/values.csv)

At one unit ``make size`` gives G as 1.25 dB, all of it 3 sigma, since the model reads below the block at every point and its error adds nothing. The file was measured at the committed point, and the one-unit netlist of the guard run is the committed block, whose gain at ss_hot without mismatch (26.70 dB) it reproduces.

.. list-table:: Gain at 1.9 GHz in dB, model with the loops' term and no wiring against ac on the schematic, at the committed point (``make guard``)
   :header-rows: 1

   * - Corner
     - Bare model
     - Loops' term
     - Model
     - ac
     - Error
   * - tt
     - 29.19
     - -0.64
     - 28.54
     - 28.68
     - -0.13
   * - ss_hot
     - 27.18
     - -0.62
     - 26.56
     - 26.70
     - -0.14
   * - ff_cold
     - 30.06
     - -0.68
     - 29.38
     - 29.57
     - -0.19
   * - sf
     - 29.53
     - -0.66
     - 28.87
     - 28.99
     - -0.11
   * - fs
     - 29.11
     - -0.63
     - 28.48
     - 28.62
     - -0.14
   * - ss_cold
     - 29.84
     - -0.54
     - 29.30
     - 29.66
     - -0.35
   * - ff_hot
     - 26.43
     - -0.82
     - 25.60
     - 25.73
     - -0.13
   * - ss_bcs
     - 26.26
     - -0.86
     - 25.40
     - 25.51
     - -0.11
   * - ff_wcs
     - 31.16
     - -0.52
     - 30.64
     - 30.86
     - -0.22

The model reads below the block at all nine points, by 0.11 dB (sf and ss_bcs) to 0.35 dB (ss_cold). The largest error is -0.110 dB at ss_bcs, which is the file's model_error_db. At the previous point the model read 1.00 dB above the block at ss_hot, because the first bias cell ran the stages short there ("dcamp on the schematic", section Bias cell).

The stretch row gain_1g9_mc of ``signoff run signoff/dcamp.toml`` gives 25.31 dB as the mean less 3 sigma and 27.91 dB as the mean plus 3 sigma at ss_hot, a sigma of 0.43 dB over its 40 samples, within the scatter of a 40-sample sigma of the file's 0.417 dB.

Fixed point
~~~~~~~~~~~

The design point is a fixed point of its guard band: ``make guard`` at the point, then ``make size``, gives the same point. Two points are the same when their stage scales and replica units are equal and their densities differ by at most 1 % of the larger. ``::sizer::guard::same_point`` is the only test of this, and the stop rule, the test guard-point-committed and the done-when all use it. The tolerance covers the bisection of ``make size``, which ends within 0.012 mA of the least current (0.35 % at 3.4 mA) on a grid that moves with the cap, so two passes toward one goal can differ by that much. It is also below the 2 % to which the bias cell holds the block's current, so the block cannot tell two such points apart.

``make fixed-point`` (outside CI) runs passes from the committed sizes. Each pass runs ``make guard`` into the committed guard file and then ``make size``, and copies the new sizes and netlists over the committed ones as ``make update-size`` and ``make update-netlist`` do. The passes stop when ``make size`` gives the same point as the one that the guard file was measured at. The sizes of that last pass are copied too, because the [[rebuilt]] entry holds the committed sizes equal to what ``make size`` builds from the committed guard file, and the two may differ inside the tolerance.

A point that comes back after another point came between (a cycle) fails, and so does a sixth pass without the same point. Either prints every pass with the point it was measured at, the point that ``make size`` gave, its G, its stage current and its current with the replica, and leaves the sizes of the pass before committed. ``::sizer::guard::fixed_point`` holds the pass-sequence logic, and ``tests/guard.test`` runs it on scripted passes without simulation: converging, a cycle back to the start and between later passes, six passes without the same point, and a sixth pass that reaches it.

The design point is done when ``make fixed-point`` from the committed sizes stops after its first pass, so that guard-point-committed passes. It did (pass 9 below), so the committed guard file and sizes are at the same point, 28.19 uA/um with one unit, as guard-point-committed checks.

History of the design point
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each ``make size`` read the guard file written by ``make guard`` at the point in the second column. The sigmas are at one to four replica units, over 40 samples up to pass 6 and over 200 from pass 7.

.. list-table::
   :header-rows: 1

   * - Pass
     - Guard file measured at
     - Sigma (dB)
     - Model error (dB)
     - ``make size`` then gave
   * - 1
     - the hand-sized block, N = 4, 4, 4 at 3.047 mA, one unit, hand loops
     - 0.712 at one unit only
     - 0.278
     - 4, 4, 6 at 3.556 mA, two units
   * - 2
     - 4, 4, 6
     - 0.638, 0.362, 0.371, 0.241
     - 0.262
     - 4, 4, 4 at 3.391 mA, two units, and 3.403 mA with the OTA feed changed
   * - 3
     - 4, 4, 4 at 3.403 mA
     - 0.503, 0.292, 0.330, 0.228
     - 0.041
     - 4, 4, 4 at 3.261 mA, two units
   * - 4
     - 4, 4, 4 at 3.261 mA
     - 0.421, 0.304, 0.282, 0.302
     - 0.108
     - one unit at 3.324 mA with the replica, against 3.353 mA at two units (not kept)
   * - 5
     - 4, 4, 4 at 3.403 mA (pass 3's file, after the loop sizing changed)
     - 0.503, 0.292, 0.330, 0.228
     - 0.041
     - 4, 4, 4 at 3.237 mA and 26.98 uA/um, two units
   * - 6
     - 4, 4, 4 at 3.237 mA
     - 0.387, 0.378, 0.266, 0.307
     - 0.177
     - 4, 4, 4 at 3.379 mA and 28.16 uA/um, one unit
   * - 7
     - 4, 4, 4 at 28.38 uA/um, one unit, with the new bias cell and loops
     - 0.410, 0.288, 0.269, 0.219
     - -0.100
     - 4, 4, 4 at 3.371 mA and 28.09 uA/um, one unit
   * - 8
     - 4, 4, 4 at 28.09 uA/um, one unit
     - 0.421, 0.292, 0.282, 0.242
     - -0.109
     - 4, 4, 4 at 3.383 mA and 28.19 uA/um, one unit, the same point
   * - 9
     - 4, 4, 4 at 28.19 uA/um, one unit
     - 0.417, 0.289, 0.274, 0.247
     - -0.110
     - 4, 4, 4 at 3.383 mA and 28.19 uA/um, one unit, the same point (committed)

In pass 1 the sigma of the other counts was scaled by the computed current spread, a method we dropped when pass 2 measured 0.362 dB at two units against the scaled 0.52 dB. Within pass 2 the OTA feed became one feed for each diode unit of the up-mirror, so that the OTA tail no longer moves with the up-mirror's ratio. We kept pass 3's file over pass 4's. Before pass 5 the loop sizing took the mirrors' gates from the tables at their own current (see Loop sizing), and its phase margin limit was raised to 63 degrees, after a loop sized for a lower limit missed the row loop_phase_margin on the loop-gain bench at ff_cold.

The replica choice flips between one and two units from pass to pass within the scatter of a 40-sample sigma (about 11 % each). Pass 6 measured 0.387 dB at one unit and 0.378 dB at two, so one unit won on the replica's current, while pass 3's figures (0.503 against 0.292 dB) gave two units. These runs do not settle the count, and no rule said when to stop, so the passes now follow Fixed point above and the choice follows Replica units below.

Before pass 7 the block's bias cell was replaced by the cascoded cell that ``sizer/bias.tcl`` sizes ("Bias cell"), and the loops were sized again with the OTA's figures from a device run, its drain-charge zeros, the systematic common-mode error within 2 mV, the common-mode return and a phase margin limit of 64 degrees (see Loop sizing). ``make size`` on these gave 4, 4, 4 at 28.38 uA/um with one unit, the sizes from which ``make fixed-point`` started. No log of that ``make size`` run is kept, so its guard file is not recorded here.

Passes 7 and 8 are one run of ``make fixed-point`` (``tclsh sizer/sizer.tcl fixed-point -samples 200 -jobs 8``, 29 min 38 s). Pass 7 moved the density by 1.02 % (28.38 to 28.09 uA/um), just past the tolerance, and pass 8 moved it by 0.35 % (to 28.19 uA/um), inside it, so the run stopped and the sizes of pass 8 were committed. Pass 9 is one more run of ``make fixed-point`` from the committed sizes (16 min 3 s), which measured the guard band at 28.19 uA/um and got the same point again, with sizes equal to the committed ones. Over 200 samples the sigma at one unit stays at 0.410 to 0.421 dB and at two units at 0.288 to 0.292 dB, and one unit stays chosen (Replica units).

Replica units
~~~~~~~~~~~~~

More replica units lower the sigma of the gain, because the replica moves every stage together, but they cost current and lower the cap. ``make size`` weighs one to four units in its first round. For each count it takes G with that count's sigma and the cap that the count's spread leaves, and designs the least current that meets 22 dB plus G. The count is held in the later rounds.

The quantity compared is the current with the replica (the stage current and the replica units at the design density) of each count's design. The chosen count is the guard file's replica_units, and it is designed at its own G. Every other count is designed at G with its sigma raised by two standard errors, ``G' = 3 (sigma + 2 sigma / sqrt(2 (n - 1))) + max(0, e)``, where n is the guard file's sample count and e the model's error. Such a count replaces the chosen one only when its design at G' meets the goal with less current with the replica than the chosen count's design at its own G, or meets the goal where the chosen count misses it, or falls less short where both miss. Of several such counts the best at G' is taken, and it is then designed again at its own G. Two standard errors raise a sigma by 10.0 % over 200 samples and by 22.6 % over 40. ``tests/guard.test`` holds the rule in its choice cases with a count that wins by less than two standard errors (0.275 dB against a chosen 0.30 dB over 200 samples, which is 0.303 dB when raised) and one that wins by more (0.27 dB, raised to 0.297 dB), each with the chosen count first and second in the list.

The chosen count at the committed point is one unit, the guard file's replica_units. Every other count is weighed with its sigma raised by 10.0 %, and none of them replaces it. Two units, whose own G is 0.38 dB less, needs 3.347 mA with the replica at its raised G of 0.95 dB, against 3.282 mA at one unit.

.. list-table:: Replica units weighed in the first round (``make size``)
   :header-rows: 1

   * - Units
     - G (dB)
     - Weighed at (dB)
     - Cap of stage current (mA)
     - Current with the replica (mA)
     - Worst gain (dB)
     - Goal
   * - 1
     - 1.25
     - 1.25
     - 3.976
     - 3.282
     - 23.25
     - met, chosen
   * - 2
     - 0.87
     - 0.95
     - 4.006
     - 3.347
     - 23.00
     - met
   * - 3
     - 0.82
     - 0.90
     - 3.938
     - 3.462
     - 22.95
     - met
   * - 4
     - 0.74
     - 0.82
     - 3.844
     - 3.565
     - 22.85
     - met

One unit gives the least current. The first round's stages carry no loop yet, so these currents are below the final design's.

Search
------

For a budget, N1 follows from N2, N3 and the current. ``::sizer::optimise::search`` takes every length of the tables (0.13 to 1.0 um), every overdrive from 0.075 to 0.25 V at tt in steps of 25 mV (which fixes the density), and four neutraliser sets (MIM on stages 1 and 2, on all three, on stage 1, none). For each it evaluates a coarse grid of N2 and N3 (2 to 24) and refines the best point by golden section along N2 and then N3.

Every candidate is judged by its gain at the worst of nine points: the five corners of the specification and the four crossings ss_cold, ff_hot, ss_bcs and ff_wcs ("dcamp on the schematic", section Crossings). Each point takes its own table corner, supply and passives, and the tables hold ff at 85 C for ff_hot. The wiring table's capacitance is added at every node, and the loop of the previous round adds its term on every stage output: Rs with the OTA's input gate behind it, and the load gate held only by Cint. A density is refused where a load leaves saturation or a load gate leaves the loop amplifier's range at any of the nine points, and a MIM stage is refused below the smallest plate.

The layout draws even scales only, so the refined point is rounded to the even scales around it, and the density is set again so that each rounding spends the whole budget. ``::sizer::optimise::design`` then bisects the budget to 0.02 mA for the least current that reaches the goal. The first search of ``make size`` weighs every length at 5.0 mA, and later searches keep the length of that design. At the cap, 0.13 um gives a worst gain of 25.12 dB.

``make size`` runs in rounds. Each round designs the stages with the loop of the round before and then sizes the loop for them:

- Round 1: N = 4, 4, 4 at 3.150 mA with one replica unit and no loop, worst 23.25 dB at ff_hot. The loop sized for it has a 39 um Cint plate and Rs of 10 um.
- Round 2: with that loop's term, 4, 4, 4 at 3.383 mA, worst 23.28 dB at ss_bcs. The loop sized for it has a 38 um plate.
- Round 3: 4, 4, 4 at 3.383 mA, worst 23.27 dB at ss_bcs, and the loop sized for it equals that of round 2, so the search ends.

Loop sizing
-----------

``sizer/loops.tcl`` sizes one loop (Rs, the symmetrical current-mirror OTA and Cint) for the stages of a round, from the device tables, the kit's mismatch library, one bias run and one OTA device run at each corner and crossing. It judges every candidate at the five corners and the four crossings in closed form. The OTA's figures come from the device run, one ngspice operating point a corner and tail-unit count that holds every option of the grid at its branch current, with each mirror's copy on the load gate. The tables stop at L = 1 um and read the 8 um NMOS gate about a fifth low, so only the offset sigma still comes from them. The phase model takes each mirror path's poles from its diode's own node, the copy's gate and the feeding drain, and a right-half-plane zero from the drain-charge of every device on the path, and it reads the margin at the true crossing of the loop gain. These terms, with the systematic common-mode error and the common-mode return, are derived and checked against a second simulation in "Control loop worksheet", section Phase margin and common mode in the tool.

.. list-table:: Constraints of the loop sizing, each at every corner and crossing
   :header-rows: 1

   * - Constraint
     - Limit
     - How it is judged
   * - Offset (offset)
     - at most 3.3 mV sigma an OTA
     - input pair, both PMOS mirror pairs and the NMOS mirror pair from the kit's mismatch figures, each pair weighted by its gm/Id against the input pair's
   * - Phase margin (phase_margin)
     - at least 64 degrees
     - 90 degrees less the lag of both mirror paths' poles and drain-charge zeros and of the Rs pole, at the crossing of the worst stage's loop gain
   * - Gain at 10 kHz (gain_10k)
     - at most -20 dB
     - the product of (gm_n / gm_p)(10 kHz / f_ota) over the three stages
   * - Loss (loss)
     - at most 0.9 dB
     - the model's chain with and without the loops' term, on the schematic, so that 0.6 dB of the row's 1.5 dB remains for the taps' wiring
   * - Start-up (startup)
     - at most 100 us
     - each load gate slewing from vdd to its bias on the tail current into Cint, one stage after the other, then five time constants of the crossing
   * - Output range (output_range)
     - at least 0 V
     - the OTA's drive reaching the load gate from both rails, less the Vdsat of the NMOS and PMOS mirrors
   * - Systematic common mode (common_mode)
     - within 2 mV
     - the sense input's offset from vcm at which the OTA's two copies onto the drive node carry the same current, with the NMOS copy's drain on the load gate
   * - Common-mode return (cm_return)
     - \|1 - G\| at least 0.5
     - G, the return at vcm of a unit at the drivers' reference through the stages and their loops, against the replica's gm, from 0.3 to 6 times the loops' crossing, turned 20 degrees either way for the model's phase error

The phase margin limit is 64 degrees. The loop-gain bench must give at least 63 degrees at every corner and crossing on the schematic, the row's 60 degrees and 3 degrees for the wiring that the layout will add on the OTA's inner nodes, and 1 degree more covers the model's error against the bench. At the committed loop the tool reads the bench's margin within -0.55 to +0.44 degrees at the nine points (``make size`` against ``signoff sim signoff/crossings.toml ac dc loss loopgain startup --schematic --corner tt,ss_hot,ff_cold,sf,fs,ss_cold,ff_hot,ss_bcs,ff_wcs --samples 0 -j 8``), and the bench keeps 64.47 degrees at ff_cold. The 3 degrees do not cover the layout ("dcamp", section Results after extraction). The earlier model left out the drain-charge zeros and read ff_cold 2.2 degrees above the bench (63.3 against 61.1 degrees at the previous point).

The systematic error holds every stage output within 2 mV of vcm, so that stages 2 and 3, whose gates sit at the previous stage's output, stay within 2 % of N times the replica ("Bias cell", section Stage currents). The common-mode return keeps the loop round the whole chain through vcm stable. A loop sized with the 2 mV limit alone gave 4.0 degrees on the loop-gain bench at ff_cold, though each single loop was stable ("Control loop worksheet", section Common-mode return through vcm).

.. list-table:: Grid of the loop sizing (um)
   :header-rows: 1

   * - Device
     - Widths
     - Lengths
   * - Input pair (sg13_lv_nmos)
     - 1, 2, 3, 4
     - 2, 3, 4, 6
   * - PMOS mirrors (sg13_lv_pmos)
     - 2, 3, 4, 6
     - 1, 1.5, 2, 3
   * - NMOS mirror (sg13_lv_nmos)
     - 0.2, 0.5, 1, 2
     - 2, 4, 8
   * - Rs (rhigh)
     - 0.5
     - 10, 17, 25
   * - Cint (cap_cmim)
     - square plate of 14 to 40 um, by bisection to 1 um
     -

The tail is a 1/4 um NMOS copying a tail diode of 8, 12, 16, 24, 32, 48 or 64 units, which shares the feed's current, so fewer units give each OTA more current. The search takes the input pair, the mirrors and the tail units in every combination, smallest area first, and judges the offset and the systematic error first, since neither needs Rs or Cint. For each Rs it then finds the least Cint that holds the phase margin and the loss at every corner, because a larger Cint only helps both, and last it checks the gain at 10 kHz, the output range, the start-up and the common-mode return. It keeps the loop of least area (Cint, Rs and the nine OTA devices), and on equal area the one with more margin of loss.

Bias run
~~~~~~~~

``make size`` runs one ngspice operating point of the bias cell and one loop at each corner and crossing, with 16 tail diode units and the loop's gate held at half the supply. The tail current times 16 gives the feed, which the search shares out over each candidate's units. The feed does not depend on the OTA's devices, so one run serves the whole search.

The feed is now a cascoded 4/1 um copy of the up-mirror's diode unit, so it carries close to its W/L share of ibias, 2.034 to 2.052 uA against 2.014 uA (the bias cell's report of ``make size``). At 12 units each tail then reads 175.2 to 194.7 nA, 1.04 to 1.16 times its W/L share of 167.8 nA, the rest because each tail's drain sits at its pair's common node, above the tail diode's drain. The first cell's 0.3 um feed, uncascoded and far narrower than the diode it copied, gave the tails 1.15 to 1.53 times their share.

Choices
~~~~~~~

.. list-table:: The sized loop, 483 candidates judged, 1496 um2 (``make size``)
   :header-rows: 1

   * - Part
     - Choice
     - What bounds it
   * - Input pair
     - 4.0/2.0 um
     - 2.0/4.0 um fails the offset by 0.195 mV at ss_bcs
   * - PMOS mirrors
     - 3.0/2.0 um
     - 2.0/3.0 um fails the phase margin by 5.25 degrees at ff_cold
   * - NMOS mirror
     - 0.2/8.0 um
     - 0.5/2.0 um fails the systematic common mode by 5.73 mV at ff_hot
   * - Tail
     - 12 diode units, 175.2 to 194.7 nA
     - 16 units fails the offset by 0.125 mV at ff_hot
   * - Cint
     - 38.0 um plate
     - a 37.0 um plate fails the phase margin by 0.669 degrees at ff_cold
   * - Rs
     - 0.5/10.0 um
     - the shortest of the grid

Each bound is the next smaller step of that part with the others held (for the tail, the next count of units, which gives less current).

.. list-table:: Least margin of each constraint over the corners and crossings (``make size``)
   :header-rows: 1

   * - Constraint
     - Margin
     - Where
   * - Offset
     - 0.010 mV
     - ff_hot
   * - Phase margin
     - 0.468 degrees
     - ff_cold
   * - Gain at 10 kHz
     - 40.240 dB
     - ss_hot
   * - Loss
     - 0.043 dB
     - ss_bcs
   * - Start-up
     - 66.218 us
     - ss_cold
   * - Output range
     - 0.101 V
     - ss_hot
   * - Systematic common mode
     - 0.121 mV
     - ff_wcs
   * - Common-mode return
     - 0.180
     - ff_cold

The loop is bound by the offset at ff_hot, the phase margin at ff_cold and the systematic error at ff_wcs, and its loss keeps 0.043 dB at ss_bcs with the shortest Rs of the grid. Against the loop of the previous point (912 um2) it has a wider and shorter input pair, a narrower NMOS mirror, about three times the tail current from 12 units instead of 32, and a 38 um Cint plate instead of 29 um. The two passes of ``make fixed-point`` before the committed one sized the same loop.

.. list-table:: The sized loop at every corner and crossing, hand figures of the tool (``make size``)
   :header-rows: 1

   * - Corner
     - Tail (nA)
     - gm_ota (uS)
     - Crossing (kHz)
     - Phase margin (deg)
     - Gain at 10 kHz (dB)
     - Loss (dB)
     - Offset sigma (mV)
     - Common mode (mV)
     - \|1 - G\|
     - Start-up (us)
   * - tt
     - 186.1
     - 2.907
     - 1317
     - 72.2
     - -69.4
     - 0.64
     - 3.07
     - 0.98
     - 0.873
     - 25.2
   * - ss_hot
     - 186.2
     - 2.383
     - 761
     - 78.4
     - -60.2
     - 0.62
     - 3.16
     - -0.44
     - 0.958
     - 30.7
   * - ff_cold
     - 186.5
     - 3.817
     - 2204
     - 64.5
     - -80.7
     - 0.68
     - 2.94
     - 1.88
     - 0.680
     - 20.6
   * - sf
     - 184.8
     - 2.892
     - 1349
     - 71.7
     - -69.7
     - 0.66
     - 3.07
     - 0.96
     - 0.864
     - 24.1
   * - fs
     - 187.4
     - 2.927
     - 1309
     - 72.4
     - -69.2
     - 0.63
     - 3.07
     - 0.99
     - 0.873
     - 26.3
   * - ss_cold
     - 175.2
     - 3.423
     - 1144
     - 76.4
     - -69.7
     - 0.54
     - 3.04
     - -0.84
     - 0.934
     - 33.8
   * - ff_hot
     - 194.7
     - 2.549
     - 1169
     - 72.2
     - -69.7
     - 0.82
     - 3.29
     - 1.56
     - 0.914
     - 18.9
   * - ss_bcs
     - 186.2
     - 2.383
     - 919
     - 76.1
     - -65.3
     - 0.86
     - 3.16
     - -0.44
     - 0.949
     - 25.2
   * - ff_wcs
     - 186.4
     - 3.816
     - 1849
     - 68.2
     - -75.7
     - 0.52
     - 2.94
     - 1.88
     - 0.746
     - 25.1

The tool's figures agree with the benches on the block's schematic at the nine points. Its phase margin is within -0.55 to +0.44 degrees of the loop-gain bench, its common-mode error within 0.04 mV of the dc bench's cm_error, and its crossing within 4 % of the bench's (1144 against 1191 kHz at ss_cold, 2204 against 2244 kHz at ff_cold). The same loop on the block's schematic is in "dcamp on the schematic", and its checks against the hand worksheet are in "Control loop worksheet".

Model against the block
-----------------------

``make prediction`` compares the gain model with core_ac at the five corners, on the schematic and after extraction, the model with the loops' term against the block's ac bench on the schematic, and the model with the loops' term and the wiring table against the extracted block, each term printed apart. The block's schematic gains come from ``signoff sim --schematic``, since the sign-off run now judges the extracted block. It fails when any error passes 1.5 dB. The tables below come from runs before the core was extracted with resistance.

.. list-table:: Gain at 1.9 GHz in dB of the core at the design point (``make prediction``)
   :header-rows: 1

   * - Corner
     - Model
     - Schematic
     - Error
     - Model with wiring
     - Wiring term
     - Extracted
     - Extraction loss
     - Rest of the loss
     - Error
   * - tt
     - 29.19
     - 29.24
     - -0.05
     - 26.63
     - -2.56
     - 26.83
     - -2.41
     - +0.15
     - -0.20
   * - ss_hot
     - 27.18
     - 27.35
     - -0.17
     - 24.63
     - -2.54
     - 24.79
     - -2.56
     - -0.01
     - -0.16
   * - ff_cold
     - 30.06
     - 30.08
     - -0.02
     - 27.72
     - -2.35
     - 28.05
     - -2.03
     - +0.32
     - -0.34
   * - sf
     - 29.53
     - 29.57
     - -0.04
     - 26.92
     - -2.61
     - 27.07
     - -2.51
     - +0.11
     - -0.15
   * - fs
     - 29.11
     - 29.16
     - -0.06
     - 26.59
     - -2.51
     - 26.84
     - -2.32
     - +0.19
     - -0.25

The model of the core is within 0.17 dB of the schematic and 0.34 dB of the extracted core at every corner, so proof:prediction stays closed.

.. list-table:: Gain at 1.9 GHz in dB, model with the loops' term against the block's ac on the schematic, at the design point (``make prediction``)
   :header-rows: 1

   * - Corner
     - Bare model
     - Loops' term
     - Model
     - ac
     - Error
   * - tt
     - 29.19
     - -0.64
     - 28.54
     - 28.68
     - -0.13
   * - ss_hot
     - 27.18
     - -0.62
     - 26.56
     - 26.70
     - -0.14
   * - ff_cold
     - 30.06
     - -0.68
     - 29.38
     - 29.57
     - -0.19
   * - sf
     - 29.53
     - -0.66
     - 28.87
     - 28.99
     - -0.11
   * - fs
     - 29.11
     - -0.63
     - 28.48
     - 28.62
     - -0.14

The model reads slightly below the block, by 0.11 to 0.19 dB at the five corners, and ``make guard`` finds the same at the crossings (0.11 to 0.35 dB, see Guard band). Its largest error, -0.11 dB at ss_bcs, is the model error term of G, which adds nothing to the band because it is below zero. At the previous point the model read the block 1.00 dB high at ss_hot, because the first bias cell ran the stages about 11 % short there. With the cascoded cell the block carries its sized current at every corner and crossing ("dcamp on the schematic", section Bias cell), and the error at ss_hot is -0.14 dB.

The loops' term of the model is 0.62 to 0.68 dB at the five corners. The loss bench, wholly on the schematic, gives 0.54 to 0.65 dB for the same loop ("dcamp on the schematic", section Results), so the model's term is 0.96 to 1.25 times the bench's loss, inside the 0.8 to 2.0 that ``tests/loss.test`` (term-1) holds. At the previous point the loops held every stage output 3.4 to 6 mV above vcm, which raised the next stage's current and won back part of the loss, and the bench read 0.16 to 0.33 dB. term-1 then failed and was a listed miss. It now passes and has left ``tests/known_misses``. The term itself was checked at the previous point by a second simulation at tt, core_ac with each stage output loaded as a loop loads it (Rs to a loop input device, the load gate held by Cint) at the same operating point, which gave 0.636 dB against the model's 0.643 dB (``tests/loss.test``, term-3). The block's gain_1g9_125c at ss_hot is 25.29 dB on the schematic (``signoff run signoff/dcamp.toml``).

Current spread and cap
----------------------

``sizer/spread.tcl`` computes the sigma of the supply current from the kit's mismatch figures (``sg13g2_moslv_mismatch.lib``: A_vt of 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos, mobility 0.5 and 0.33 % um, and 2 nm of L and 4 nm of W a device) at the corner with the largest gm/Id, ff_cold (9.85/V).

.. list-table:: Sigma of the supply current at the previous point (28.16 uA/um), ff_cold (``make spread``)
   :header-rows: 1

   * - Source
     - Sigma (uA)
   * - replica, one 5 um unit, moving every stage
     - 179.1
   * - ibias up-mirror, 1:7.04 in 4/1 um PMOS units
     - 27.4
   * - stage 1, 2 and 3 devices, each
     - 22.9
   * - loops 1 and 2, 3.3 mV of offset each side, each
     - 27.1
   * - loop 3
     - 1.3
   * - all, in quadrature
     - 189.4

The table was made at the previous point and ``make spread`` was not run again at the committed one, whose density differs by 0.1 %. The loops are counted at the architecture's budget of 3.3 mV an OTA. The up-mirror is counted at the exact ratio of 7.04 in generic 4/1 um PMOS units. The sized cell's up-mirror units are 40/1 um and cascoded, so this term overstates the committed cell's mismatch. It is kept as it is, and the cap it leaves errs low.

The sum that the cap holds under 5.0 mA is the stage current, the replica, the loops (0.010 mA), every other branch of the bias cell, the trim DAC's reference (0.010 mA) and 3.75 sigma (3 sigma and 0.75 sigma for the scatter of a 40-sample estimate). The bias cell's branches besides the replica are now counted from the sizes (``::sizer::spread::bias_ma``): ibias and its copy (20 uA each), the cascode bias (a third of ibias, from one of the reference's three fingers) and the OTA feed (2.0 uA), 48.7 uA in all. The allowance had counted ibias alone. The cap at the committed scales is 3.976 mA of stage current (``make size``), against 4.000 mA at the previous point, and the design's 3.383 mA stays 0.593 mA under it.

``make spread-check`` runs ``benches/spread_dc.sp`` (the replica fed from 20 uA through the same generic up-mirror at 7.048 units, and the core with its load gates held) over 40 mismatch samples at ff_cold. It gives a sigma of 172.6 uA against 185.6 uA computed without the loops, a ratio of 0.930, inside two standard errors of a 40-sample sigma (11.3 % each). The mean is 3.535 mA and the mean plus 3 sigma 4.053 mA. The bench shares the generic mirror with the computation, so it checks the computed sigma but not the sized cell.

Unlimited budget
----------------

"Unlimited-budget optimum" derives the optimum of the paper's plain model in closed form: equal scaling ratios x between stages with x^7 = a b^2, where a is the ratio of output to input capacitance of the unit and b = w Rs CL. On our tables the plain gain rises up to the density where the load leaves saturation at tt, 82.4 uA/um, where x = 1.269, N = 26.1, 33.1 and 42.0, and the current is 83.4 mA, the wasteful reference (``tclsh sizer/sizer.tcl unlimited build/tables``). The plain model reads about 30 dB high, because the load's gds is far from negligible at 1.9 GHz. On the full model the optimum without neutralisers needs 20.2 mA (62.5 uA/um, 32.89 dB at tt) and with MIM neutralisers 28.3 mA (55.4 uA/um, 38.02 dB), both above the density bound of the design. These figures are from before this work and were not run again.

Perturbation
------------

``make perturb`` moves N2 and N3 by -30, -15, 0, +15 and +30 % at the design's budget and sets N1 to exactly the rest, so all 25 points hold the design's 12 units. The layout draws whole even scales only and refuses any other, so the points are simulated in a netlist form of their own. Each side of a stage is two halves of round(N) fingers, input and load alike, each 2.5 N um wide times a width factor. Each MIM neutraliser is N times the unit's cap_ff on a square plate of its exact size, also below the 2 um plate that the layout can draw. The design point is written in the same form.

A half of 2.5 N um in round(N) fingers has fingers wider or narrower than the unit's 2.5 um, and at the replica's vcm the current density follows the finger width. We therefore widen every input and load half by a width factor k, the unit's density over the density at the half's finger width. The PMOS load takes the NMOS factor, so it keeps its density and its gate. The MIM and any NMOS neutraliser are not widened.

The factors come from ngspice operating points at tt before the points run. The bias cell's replica unit sets vcm from the design density, and every finger width that the points need is one single-finger device at Vgs = Vds = vcm. The widened fingers move the density by up to 0.9 %, so a second pass reads the factor again at the widened fingers, and that factor is used. The second pass is left out when no finger moved, as on a grid of even scales. A finger of the unit's width is the unit's own device in the deck, so its factor is exactly 1. At even scales the form's transistors are then the drawn netlist's less the dummies, and ``tests/perturb.test`` holds the form of even scales to the drawn netlist's gain within 0.1 dB (form-drawn-gain) and a scale of 5.2 to two halves of 13 um times its factor in 5 fingers a side (form-halves). The layout refuses 5.2 (layout-refuses).

The figures of this section are of the previous point, 3.379 mA at 28.16 uA/um, and ``make perturb`` was not run again at the committed point, whose density differs by 0.1 %.

.. list-table:: Width factors at tt, vcm 0.6239 V, 28.160 uA/um at fingers of 2.5 um (``make perturb PERTURB_JOBS=8``)
   :header-rows: 1

   * - N
     - Fingers a half
     - Finger (um)
     - Density (uA/um)
     - Widened finger (um)
     - Density there (uA/um)
     - k
   * - 1.6
     - 2
     - 2.0000
     - 26.956
     - 2.0893
     - 27.186
     - 1.03582
   * - 2.2
     - 2
     - 2.7500
     - 28.699
     - 2.6984
     - 28.590
     - 0.98495
   * - 2.8
     - 3
     - 2.3333
     - 27.780
     - 2.3653
     - 27.854
     - 1.01099
   * - 3.4
     - 3
     - 2.8333
     - 28.871
     - 2.7636
     - 28.727
     - 0.98026
   * - 4
     - 4
     - 2.5000
     - 28.160
     - 2.5000
     - 28.160
     - 1.00000
   * - 4.6
     - 5
     - 2.3000
     - 27.701
     - 2.3381
     - 27.791
     - 1.01329
   * - 5.2
     - 5
     - 2.6000
     - 28.380
     - 2.5799
     - 28.336
     - 0.99379
   * - 5.8
     - 6
     - 2.4167
     - 27.972
     - 2.4329
     - 28.009
     - 1.00539
   * - 6.4
     - 6
     - 2.6667
     - 28.523
     - 2.6327
     - 28.450
     - 0.98979

Every point runs in core_ac with the wiring table's capacitances at tt and ss_hot. The command prints each point's simulated supply current beside its gain and the model's gain. A point more than 0.5 dB above the design at a corner is printed as a MISS line and does not fail the command. The command fails on a failed run, a false servo point or a log without both figures, on a point whose current is more than 0.5 % off the design point's at a corner, and on a calibration run that fails or whose log lacks vcm or a density.

.. list-table:: The 25 points at the design's budget of 12 units in the simulation-only form with the wiring table, core_ac (``make perturb PERTURB_JOBS=8``)
   :header-rows: 1

   * - N2 move
     - N3 move
     - N1, N2, N3
     - tt (mA)
     - tt (dB)
     - tt against design (dB)
     - tt model (dB)
     - ss_hot (mA)
     - ss_hot (dB)
     - ss_hot against design (dB)
     - ss_hot model (dB)
   * - -30 %
     - -30 %
     - 6.4, 2.8, 2.8
     - 3.3777
     - 25.39
     - -1.29
     - 25.48
     - 3.3752
     - 23.32
     - -1.45
     - 23.32
   * - -30 %
     - -15 %
     - 5.8, 2.8, 3.4
     - 3.3775
     - 26.13
     - -0.55
     - 26.28
     - 3.3747
     - 24.09
     - -0.68
     - 24.14
   * - -30 %
     - 0
     - 5.2, 2.8, 4
     - 3.3772
     - 26.58
     - -0.09
     - 26.76
     - 3.3743
     - 24.55
     - -0.22
     - 24.65
   * - -30 %
     - +15 %
     - 4.6, 2.8, 4.6
     - 3.3751
     - 26.75
     - +0.07
     - 27.00
     - 3.3707
     - 24.76
     - -0.01
     - 24.92
   * - -30 %
     - +30 %
     - 4, 2.8, 5.2
     - 3.3769
     - 26.92
     - +0.24
     - 27.01
     - 3.3736
     - 24.94
     - +0.17
     - 24.97
   * - -15 %
     - -30 %
     - 5.8, 3.4, 2.8
     - 3.3774
     - 25.50
     - -1.18
     - 25.61
     - 3.3747
     - 23.44
     - -1.32
     - 23.48
   * - -15 %
     - -15 %
     - 5.2, 3.4, 3.4
     - 3.3794
     - 26.20
     - -0.47
     - 26.41
     - 3.3776
     - 24.14
     - -0.63
     - 24.31
   * - -15 %
     - 0
     - 4.6, 3.4, 4
     - 3.3772
     - 26.66
     - -0.02
     - 26.86
     - 3.3739
     - 24.65
     - -0.12
     - 24.79
   * - -15 %
     - +15 %
     - 4, 3.4, 4.6
     - 3.3770
     - 26.93
     - +0.25
     - 27.02
     - 3.3735
     - 24.95
     - +0.19
     - 25.00
   * - -15 %
     - +30 %
     - 3.4, 3.4, 5.2
     - 3.3789
     - 26.69
     - +0.02
     - 26.92
     - 3.3763
     - 24.72
     - -0.05
     - 24.94
   * - 0
     - -30 %
     - 5.2, 4, 2.8
     - 3.3772
     - 25.45
     - -1.22
     - 25.51
     - 3.3743
     - 23.45
     - -1.31
     - 23.43
   * - 0
     - -15 %
     - 4.6, 4, 3.4
     - 3.3772
     - 26.14
     - -0.53
     - 26.26
     - 3.3740
     - 24.18
     - -0.58
     - 24.22
   * - 0
     - 0
     - 4, 4, 4 (design)
     - 3.3769
     - 26.67
     - +0.00
     - 26.63
     - 3.3735
     - 24.77
     - +0.00
     - 24.63
   * - 0
     - +15 %
     - 3.4, 4, 4.6
     - 3.3768
     - 26.53
     - -0.14
     - 26.66
     - 3.3731
     - 24.63
     - -0.13
     - 24.72
   * - 0
     - +30 %
     - 2.8, 4, 5.2
     - 3.3766
     - 26.23
     - -0.44
     - 26.35
     - 3.3728
     - 24.39
     - -0.38
     - 24.46
   * - +15 %
     - -30 %
     - 4.6, 4.6, 2.8
     - 3.3751
     - 24.94
     - -1.73
     - 25.19
     - 3.3707
     - 23.03
     - -1.73
     - 23.18
   * - +15 %
     - -15 %
     - 4, 4.6, 3.4
     - 3.3770
     - 25.70
     - -0.97
     - 25.85
     - 3.3736
     - 23.82
     - -0.94
     - 23.89
   * - +15 %
     - 0
     - 3.4, 4.6, 4
     - 3.3768
     - 25.83
     - -0.84
     - 26.08
     - 3.3731
     - 23.97
     - -0.80
     - 24.17
   * - +15 %
     - +15 %
     - 2.8, 4.6, 4.6
     - 3.3746
     - 25.62
     - -1.05
     - 25.89
     - 3.3695
     - 23.83
     - -0.94
     - 24.04
   * - +15 %
     - +30 %
     - 2.2, 4.6, 5.2
     - 3.3765
     - 25.07
     - -1.60
     - 25.21
     - 3.3723
     - 23.34
     - -1.43
     - 23.43
   * - +30 %
     - -30 %
     - 4, 5.2, 2.8
     - 3.3769
     - 24.60
     - -2.07
     - 24.65
     - 3.3735
     - 22.75
     - -2.02
     - 22.72
   * - +30 %
     - -15 %
     - 3.4, 5.2, 3.4
     - 3.3789
     - 24.95
     - -1.73
     - 25.16
     - 3.3764
     - 23.09
     - -1.68
     - 23.28
   * - +30 %
     - 0
     - 2.8, 5.2, 4
     - 3.3766
     - 25.00
     - -1.68
     - 25.15
     - 3.3728
     - 23.22
     - -1.55
     - 23.34
   * - +30 %
     - +15 %
     - 2.2, 5.2, 4.6
     - 3.3764
     - 24.53
     - -2.15
     - 24.59
     - 3.3722
     - 22.81
     - -1.95
     - 22.85
   * - +30 %
     - +30 %
     - 1.6, 5.2, 5.2
     - 3.3764
     - 23.28
     - -3.40
     - 23.27
     - 3.3720
     - 21.62
     - -3.14
     - 21.58

No point beats the design by more than 0.5 dB, so no miss is printed. The best points are 4, 3.4, 4.6, which gains 0.25 dB at tt and 0.19 dB at ss_hot, and 4, 2.8, 5.2, which gains 0.24 and 0.17 dB. The model puts them 0.39 and 0.38 dB above the design at tt, also below the threshold. The design draws 3.3769 mA at tt and 3.3735 mA at ss_hot in this form. The points draw 3.3746 to 3.3794 mA at tt and 3.3695 to 3.3776 mA at ss_hot, within 0.5 % of the design, so ``make perturb`` passes. The remaining offsets come from the single iteration of the factor, which is read at the once-widened finger, and from reading the factors at tt only.

``make perturb`` took 4.8 s on 8 cores for its 2 calibration runs and 50 core_ac runs.

``make perturb-extracted`` runs outside CI and keeps to points that can be drawn. It rounds every move to an even scale (at least 4 with a MIM), gives N1 the rest, draws and extracts each distinct point, and runs the same bench on the extracted netlist without added wiring. At 4, 4, 4 the 25 moves collapse onto three points (4, 4, 4, 6, 4, 2 and 4, 6, 2), so this run proves little here. We did not run it at the committed point.

Benchmark of the model
----------------------

``make bench-optimiser`` evaluates the gain model on every even N2 and N3 from 2 to 16 at the design's budget, length, density and neutralisers, with N1 the rest, and sweeps the same grid in ngspice at tt and ss_hot. Both sides use the simulation form without wiring, so a MIM stage at N = 2 is simulated too. The grid's scales are whole, so every finger is the unit's 2.5 um, and the calibration takes one pass and gives a factor of 1 at every scale. Points where N1 falls below 2 are dropped and counted. Each side picks its best point by the worse of its two corners, and the two are taken to agree when the model's choice is within 0.2 dB of the sweep's best in ngspice gain. The wall times depend on the machine's load and are not tested. The figures below are of the previous point (28.16 uA/um), and ``make bench-optimiser`` was not run again at the committed point.

.. list-table:: Gain at 1.9 GHz in dB on the full even grid, budget of 12 units, no wiring (``make bench-optimiser PERTURB_JOBS=8``)
   :header-rows: 1

   * - N1, N2, N3
     - tt model
     - tt ngspice
     - ss_hot model
     - ss_hot ngspice
   * - 8, 2, 2
     - 25.65
     - 25.71
     - 23.29
     - 23.50
   * - 6, 2, 4
     - 28.44
     - 28.49
     - 26.20
     - 26.37
   * - 4, 2, 6
     - 28.58
     - 28.62
     - 26.43
     - 26.58
   * - 2, 2, 8
     - 26.67
     - 26.71
     - 24.73
     - 24.85
   * - 6, 4, 2
     - 26.25
     - 26.31
     - 24.01
     - 24.23
   * - 4, 4, 4
     - 29.19
     - 29.24
     - 27.18
     - 27.36
   * - 2, 4, 6
     - 27.80
     - 27.85
     - 26.11
     - 26.24
   * - 4, 6, 2
     - 24.83
     - 24.90
     - 23.04
     - 23.24
   * - 2, 6, 4
     - 25.78
     - 25.83
     - 24.30
     - 24.45
   * - 2, 8, 2
     - 20.36
     - 20.42
     - 19.06
     - 19.23

.. list-table:: Cost of the benchmark (``make bench-optimiser PERTURB_JOBS=8``)
   :header-rows: 1

   * - Side
     - Runs
     - Wall time
   * - Model
     - 20 evaluations, 0 ngspice runs
     - 1.179 s, of which 0.840 s is the first evaluation at each corner, which reads the tables
   * - ngspice
     - 20 runs, 8 at once, and 1 calibration run
     - 2.497 s with the netlists and the calibration run

The grid holds 10 points, and 54 are dropped. ss_hot is the worse corner at every point. Both sides pick 4, 4, 4, at 27.18 dB in the model and 27.36 dB in ngspice, so both find the same best point. The sweep takes 2.1 times the model's wall time, 124.9 ms a run against 18.8 ms an evaluation once the tables are read.

Not run
-------

- ``make perturb``, ``make perturb-extracted`` and ``make bench-optimiser`` at the committed point. Their tables are of the previous point.
- ``make spread`` at the committed point. Its table is of the previous point, and its up-mirror term takes the generic 4/1 um unit rather than the sized cell.
- The search at lengths other than 0.13 um after the first search of ``make size``.

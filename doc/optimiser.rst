Optimiser and design point
==========================

``make size`` writes ``design/dcamp.sizes`` with ``sizer/optimise.tcl``. It looks for the least stage current whose gain at 1.9 GHz reaches 22 dB plus the guard band G at the worst of the five corners and the four crossings of the specification, within the cap that the current's spread leaves under 5.0 mA. Each candidate is judged through the gain model ("Gain model") with the wiring table and the loops' term on every stage output. The loops are then sized for those stages by ``sizer/loops.tcl``, and the two steps are repeated until the loop no longer changes. The committed sizes are held equal to a fresh build by a [[rebuilt]] entry, and the core is drawn, netlisted and signed off from them.

Design point
------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Stage current
     - 3.379 mA
   * - Scales N1, N2, N3
     - 4, 4, 4
   * - Unit
     - 5 um in 2 fingers, L = 0.13 um, input and load
   * - Density, overdrive at tt
     - 28.16 uA/um, 0.175 V
   * - Neutralisers
     - MIM on stages 1 and 2, 2.5472 fF a unit
   * - Replica
     - 1 unit, 0.141 mA, fed by a 1 to 7 up-mirror (``make spread``)
   * - Current with the replica
     - 3.520 mA (``make spread``)
   * - Budget cap at these scales
     - 4.000 mA of stage current
   * - Loop
     - input pair 2/6 um, PMOS mirrors 3/1.5 um, NMOS mirror 1/8 um, tail 1/4 um fed from 32 diode units, Cint a 29 um plate, Rs 0.5 by 17 um
   * - Area of the core
     - 501.17 um2 (``signoff run signoff/dcamp.toml``)

These figures are from ``make size`` unless noted. The current with the replica is the stage current and one replica unit at the design density, the sum that ``make size`` weighs. The block draws 3.561 mA at tt on the schematic with its replica, up-mirror, loops and ibias, but only 3.135 mA at ss_hot ("dcamp on the schematic", and Model against the block below). ``make size`` took 395.8 s.

.. list-table:: Margins of the design point, the least first (``make size``)
   :header-rows: 1

   * - Constraint
     - Margin
   * - stage 1 scale over the least drawable
     - 0.000 units
   * - stage 2 scale over the least drawable
     - 0.000 units
   * - worst-corner gain over the goal
     - 0.013 dB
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

The design is bound by the gain goal at ss_bcs, which it passes by 0.013 dB, and by the least scale that a MIM stage can draw, since stages 1 and 2 sit at 4. The loads keep 0.124 V of \|Vds\| over Vdsat and their gates 0.121 V inside the loop amplifier's range at every corner and crossing.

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
     - 26.09
     - 24.13
     - 27.13
     - 26.37
     - 26.06
     - 27.01
     - 23.52
     - 23.35
     - 27.99

The guard band at one replica unit is 1.34 dB, so the goal is 23.34 dB. The least gain is at ss_bcs (slow transistors with fast passives), and ff_hot follows at 23.52 dB. Both are crossings, so the design point would be lower without them.

Guard band
----------

G is three times the sigma of the gain at 1.9 GHz over 40 mismatch samples at ss_hot, for the design's count of replica units, plus the model's largest excess over the block's ac bench on the schematic at the five corners and the four crossings. A model that reads below the block adds nothing. The model carries the loops' term, so the loops' loss is inside the modelled gain and is not counted again.

``make guard`` measures both terms on the block's schematic at the committed sizes, outside CI. It runs the ac bench over 40 samples at ss_hot for one to four replica units (``signoff sim signoff/dcamp.toml ac --schematic --corner ss_hot --samples 40`` on netlists written for each count), and the ac bench at the nine corners and crossings (``signoff sim signoff/crossings.toml ac --schematic``). It writes ``design/dcamp.guard``, one figure a line with the run that made it, and ``make size`` reads that file.

.. list-table:: Committed terms of the guard band (``make guard``, at N = 4, 4, 4 and 26.98 uA/um with two replica units)
   :header-rows: 1

   * - Figure
     - Value (dB)
     - Run
   * - sigma_db_1
     - 0.3869
     - gain_1g9_db of ac over 40 samples at ss_hot, 1 replica unit (build/guard/sigma_1)
   * - sigma_db_2
     - 0.3785
     - the same, 2 replica units (build/guard/sigma_2)
   * - sigma_db_3
     - 0.2664
     - the same, 3 replica units (build/guard/sigma_3)
   * - sigma_db_4
     - 0.3072
     - the same, 4 replica units (build/guard/sigma_4)
   * - model_error_db
     - 0.1770
     - model with the loops' term against ac on the schematic, largest at ss_bcs (build/guard/block/spec/values.csv)

At one unit ``make size`` gives G as 1.34 dB, of which 3 sigma is 1.16 dB and the model's error 0.18 dB. The terms were measured at the design point of the pass before, 3.237 mA of stage current at 26.98 uA/um with two replica units and the committed loop. ``make guard`` was not run at the committed point.

.. list-table:: Gain at 1.9 GHz in dB, model with the loops' term and no wiring against ac on the schematic, at the point of the committed guard band (``make guard``)
   :header-rows: 1

   * - Corner
     - Bare model
     - Loops' term
     - Model
     - ac
     - Error
   * - tt
     - 28.67
     - -0.64
     - 28.03
     - 28.42
     - -0.38
   * - ss_hot
     - 26.80
     - -0.61
     - 26.19
     - 26.01
     - +0.17
   * - ff_cold
     - 29.50
     - -0.68
     - 28.83
     - 29.77
     - -0.94
   * - sf
     - 29.01
     - -0.66
     - 28.36
     - 28.75
     - -0.40
   * - fs
     - 28.55
     - -0.62
     - 27.93
     - 28.34
     - -0.40
   * - ss_cold
     - 29.61
     - -0.58
     - 29.02
     - 28.86
     - +0.16
   * - ff_hot
     - 25.94
     - -0.73
     - 25.20
     - 25.65
     - -0.45
   * - ss_bcs
     - 25.89
     - -0.74
     - 25.15
     - 24.97
     - +0.18
   * - ff_wcs
     - 30.56
     - -0.57
     - 29.99
     - 31.00
     - -1.01

The model reads above the block at ss_hot, ss_cold and ss_bcs, by 0.16 to 0.18 dB, and up to 1.01 dB below it elsewhere (ff_wcs).

The netlists that ``make guard`` writes for each count take the up-mirror ratio nearest to that count's replica current, with at most four diode units. At 26.98 uA/um one unit got 4 to 27 (build/guard/netlists/units_1), while the committed point at 28.16 uA/um has 1 to 7. So sigma_db_1 was measured with four diode units of 5 uA each, and the committed block runs its one diode unit at 20 uA, as the four-unit netlist of the guard run did (1 to 27). That netlist gave 25.19 dB at ss_hot without mismatch, 1.07 dB below the one-unit netlist.

At the committed point the model reads the block 1.00 dB high at ss_hot (``make prediction``, see Model against the block), and the stretch row gain_1g9_mc gives 23.92 dB as the mean less 3 sigma and 27.04 dB as the mean plus 3 sigma at ss_hot, a sigma of 0.52 dB (``signoff run signoff/dcamp.toml``). Both are above the committed terms. With the file's one-unit sigma and that error alone, G would be 2.16 dB, more than the 1.35 dB that the design's worst gain of 23.35 dB keeps over 22 dB, so the committed point would not meet its goal in the model.

History of the design point
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each ``make size`` read the guard file written by ``make guard`` at the point in the second column. The sigmas are at one to four replica units.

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
     - 4, 4, 4 at 3.379 mA and 28.16 uA/um, one unit (committed)

In pass 1 the sigma of the other counts was scaled by the computed current spread, a method we dropped when pass 2 measured 0.362 dB at two units against the scaled 0.52 dB. Within pass 2 the OTA feed became one feed for each diode unit of the up-mirror, so that the OTA tail no longer moves with the up-mirror's ratio. We kept pass 3's file over pass 4's. Before pass 5 the loop sizing took the mirrors' gates from the tables at their own current (see Loop sizing), and its phase margin limit was raised to 63 degrees, after a loop sized for a lower limit missed the row loop_phase_margin on the loop-gain bench at ff_cold.

The replica choice flips between one and two units from pass to pass within the scatter of a 40-sample sigma (about 11 % each). Pass 6 measured 0.387 dB at one unit and 0.378 dB at two, so one unit won on the replica's current, while pass 3's figures (0.503 against 0.292 dB) gave two units. These runs do not settle the count.

Replica units
~~~~~~~~~~~~~

More replica units lower the sigma of the gain, because the replica moves every stage together, but they cost current and lower the cap. ``make size`` weighs one to four units in its first round. For each count it takes G with that count's sigma and the cap that the count's spread leaves, designs the least current that meets 22 dB plus G, and keeps the count of the least current with the replica. Where no count meets its goal, it keeps the least shortfall. The count is held in the later rounds.

.. list-table:: Replica units weighed in the first round (``make size``)
   :header-rows: 1

   * - Units
     - G (dB)
     - Cap of stage current (mA)
     - Current with the replica (mA)
     - Worst gain (dB)
     - Goal
   * - 1
     - 1.34
     - 4.000
     - 3.312
     - 23.36
     - met
   * - 2
     - 1.31
     - 4.030
     - 3.430
     - 23.32
     - met
   * - 3
     - 0.98
     - 3.962
     - 3.481
     - 23.02
     - met
   * - 4
     - 1.10
     - 3.867
     - 3.636
     - 23.11
     - met

One unit gives the least current. The first round's stages carry no loop yet, so these currents are below the final design's.

Search
------

For a budget, N1 follows from N2, N3 and the current. ``::sizer::optimise::search`` takes every length of the tables (0.13 to 1.0 um), every overdrive from 0.075 to 0.25 V at tt in steps of 25 mV (which fixes the density), and four neutraliser sets (MIM on stages 1 and 2, on all three, on stage 1, none). For each it evaluates a coarse grid of N2 and N3 (2 to 24) and refines the best point by golden section along N2 and then N3.

Every candidate is judged by its gain at the worst of nine points: the five corners of the specification and the four crossings ss_cold, ff_hot, ss_bcs and ff_wcs ("dcamp on the schematic", section Crossings). Each point takes its own table corner, supply and passives, and the tables hold ff at 85 C for ff_hot. The wiring table's capacitance is added at every node, and the loop of the previous round adds its term on every stage output: Rs with the OTA's input gate behind it, and the load gate held only by Cint. A density is refused where a load leaves saturation or a load gate leaves the loop amplifier's range at any of the nine points, and a MIM stage is refused below the smallest plate.

The layout draws even scales only, so the refined point is rounded to the even scales around it, and the density is set again so that each rounding spends the whole budget. ``::sizer::optimise::design`` then bisects the budget to 0.02 mA for the least current that reaches the goal. The first search of ``make size`` weighs every length at 5.0 mA, and later searches keep the length of that design. At the cap, 0.13 um gives a worst gain of 25.26 dB.

``make size`` runs in rounds. Each round designs the stages with the loop of the round before and then sizes the loop for them:

- Round 1: N = 4, 4, 4 at 3.179 mA with one replica unit and no loop, worst 23.36 dB at ss_bcs.
- Round 2: with that loop's term, 4, 4, 4 at 3.379 mA, worst 23.36 dB at ss_bcs. The loop sized for it differs from round 1's, though Cint and Rs are the same.
- Round 3: 4, 4, 4 at 3.379 mA, worst 23.35 dB at ss_bcs, and the loop sized for it equals that of round 2, so the search ends.

Loop sizing
-----------

``sizer/loops.tcl`` sizes one loop (Rs, the symmetrical current-mirror OTA and Cint) for the stages of a round, from the device tables, the kit's mismatch library and one bias run, with no other simulation. It judges every candidate at the five corners and the four crossings in closed form, with the formulas of "Control loop worksheet". Its OTA tail comes from the bias run, and each mirror's gate and the sensing gate are taken from the L = 1 um table's Cgg at the device's own current rather than as the weak-inversion depletion share ("Control loop worksheet", section Worksheet and tool). In moderate inversion, where the NMOS mirror runs, the weak-inversion figure reads the gate low. At an earlier loop it read the NMOS mirror's gate about three times low, and the hand phase margin came out 9 degrees above the loop-gain bench at ff_cold.

.. list-table:: Constraints of the loop sizing, each at every corner and crossing
   :header-rows: 1

   * - Constraint
     - Limit
     - How it is judged
   * - Offset
     - at most 3.3 mV sigma an OTA
     - input pair, both PMOS mirror pairs and the NMOS mirror pair from the kit's mismatch figures, each pair weighted by its gm/Id against the input pair's
   * - Phase margin
     - at least 63 degrees
     - 90 degrees less the lag of the PMOS mirror pole, of the NMOS mirror's pole and zero pair and of the Rs pole at the crossing gm_p r_out f_ota of the worst stage; the row's 60 degrees and 3 degrees for the hand model's error
   * - Gain at 10 kHz
     - at most -20 dB
     - the product of (gm_n / gm_p)(10 kHz / f_ota) over the three stages
   * - Loss
     - at most 0.9 dB
     - the model's chain with and without the loops' term, on the schematic, so that 0.6 dB of the row's 1.5 dB remains for the taps' wiring
   * - Start-up
     - at most 100 us
     - each load gate slewing from vdd to its bias on the tail current into Cint, one stage after the other, then five time constants of the crossing
   * - Output range
     - at least 0 V
     - the OTA's drive reaching the load gate from both rails, less the Vdsat of the NMOS and PMOS mirrors

The 3 degrees of the phase margin allow for the hand model's error. At the committed loop the loop-gain bench reads ff_cold 2.2 degrees below the tool (61.1 against 63.3 degrees, ``signoff run signoff/dcamp.toml`` and ``make size``), so the bench keeps 1.1 degrees over the row.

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

The tail is a 1/4 um NMOS copying a tail diode of 8, 12, 16, 24, 32, 48 or 64 units, which shares the feed's current, so fewer units give each OTA more current. The search takes the input pair, the mirrors and the tail units in every combination, smallest area first, and judges the offset first, since it needs no Cint. For each Rs it then finds the least Cint that holds the phase margin and the loss at every corner, because a larger Cint only helps both, and last it checks the gain at 10 kHz, the output range and the start-up, which a larger Cint only worsens. It keeps the loop of least area (Cint, Rs and the nine OTA devices), and on equal area the one with more margin of loss.

Bias run
~~~~~~~~

The OTA tail current cannot be taken from the W/L ratios of the bias chain. The 0.3 um feed carries more than its ratio to the 4 um up-mirror diode, and each tail's drain sits higher than the tail diode's. So ``make size`` runs one ngspice operating point of the bias cell and one loop at each corner and crossing, with 16 tail diode units and the loop's gate held at half the supply. The tail current times 16 gives the feed, which the search shares out over each candidate's units. The feed does not depend on the OTA's devices, so one run serves the whole search.

Choices
~~~~~~~

.. list-table:: The sized loop, 10140 candidates judged, 912 um2 (``make size``)
   :header-rows: 1

   * - Part
     - Choice
     - What bounds it
   * - Input pair
     - 2.0/6.0 um
     - 3.0/3.0 um fails the phase margin by 2.94 degrees at ff_cold
   * - PMOS mirrors
     - 3.0/1.5 um
     - 4.0/1.0 um fails the offset by 0.0637 mV at ff_hot
   * - NMOS mirror
     - 1.0/8.0 um
     - 2.0/2.0 um fails the offset by 0.834 mV at ff_cold
   * - Tail
     - 32 diode units, 53.8 to 71.8 nA
     - 48 units fails the phase margin by 1.09 degrees at ff_cold
   * - Cint
     - 29.0 um plate
     - a 28.0 um plate fails the phase margin by 1.43 degrees at ff_cold
   * - Rs
     - 0.5/17.0 um
     - 10.0 um fails the loss by 0.0485 dB at ss_bcs

Each bound is the next smaller step of that part with the others held (for the tail, the next count of units, which gives less current).

.. list-table:: Least margin of each constraint over the corners and crossings (``make size``)
   :header-rows: 1

   * - Constraint
     - Margin
     - Where
   * - Offset
     - 0.019 mV
     - ff_hot
   * - Phase margin
     - 0.286 degrees
     - ff_cold
   * - Gain at 10 kHz
     - 23.119 dB
     - ss_hot
   * - Loss
     - 0.154 dB
     - ss_bcs
   * - Start-up
     - 37.325 us
     - ss_cold
   * - Output range
     - 0.186 V
     - ss_hot

The loop is bound by the offset, at ff_hot, and by the phase margin, at ff_cold. It has the same devices as the loop of the pass before (3.237 mA with two replica units). The bias run gives it 53.8 to 71.8 nA of tail current, against 54.7 to 74.7 nA at the pass before, where two feeds copied two diode units of the up-mirror and one feed now copies one.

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
     - Start-up (us)
   * - tt
     - 63.1
     - 0.992
     - 822
     - 68.2
     - -56.4
     - 0.64
     - 2.99
     - 43.2
   * - ss_hot
     - 53.8
     - 0.699
     - 399
     - 75.1
     - -43.1
     - 0.61
     - 3.05
     - 61.9
   * - ff_cold
     - 71.8
     - 1.291
     - 1417
     - 63.3
     - -67.7
     - 0.68
     - 3.19
     - 31.1
   * - sf
     - 65.0
     - 0.929
     - 796
     - 69.2
     - -55.2
     - 0.66
     - 3.20
     - 40.0
   * - fs
     - 61.9
     - 0.975
     - 797
     - 70.3
     - -55.6
     - 0.63
     - 3.21
     - 46.2
   * - ss_cold
     - 55.0
     - 1.021
     - 613
     - 76.2
     - -53.1
     - 0.59
     - 3.18
     - 62.7
   * - ff_hot
     - 68.3
     - 0.835
     - 702
     - 65.1
     - -55.7
     - 0.74
     - 3.28
     - 31.4
   * - ss_bcs
     - 53.8
     - 0.699
     - 487
     - 72.1
     - -48.3
     - 0.75
     - 3.05
     - 50.7
   * - ff_wcs
     - 71.8
     - 1.291
     - 1160
     - 67.2
     - -62.5
     - 0.58
     - 3.19
     - 38.0

The same loop on the block's schematic is in "dcamp on the schematic", and its checks against the hand worksheet are in "Control loop worksheet".

Model against the block
-----------------------

``make prediction`` compares the gain model with core_ac at the five corners, on the schematic and after extraction, and the model with the loops' term against the block's ac bench on the schematic. It fails when either error passes 1.5 dB.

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
     - 29.18
     - 29.23
     - -0.05
     - 26.62
     - -2.56
     - 26.82
     - -2.41
     - +0.15
     - -0.20
   * - ss_hot
     - 27.17
     - 27.34
     - -0.17
     - 24.62
     - -2.55
     - 24.78
     - -2.56
     - -0.01
     - -0.16
   * - ff_cold
     - 30.05
     - 30.07
     - -0.02
     - 27.70
     - -2.35
     - 28.04
     - -2.03
     - +0.32
     - -0.34
   * - sf
     - 29.52
     - 29.56
     - -0.04
     - 26.91
     - -2.61
     - 27.05
     - -2.51
     - +0.11
     - -0.15
   * - fs
     - 29.09
     - 29.15
     - -0.06
     - 26.58
     - -2.51
     - 26.83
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
     - 29.18
     - -0.64
     - 28.53
     - 28.62
     - -0.09
   * - ss_hot
     - 27.17
     - -0.61
     - 26.56
     - 25.56
     - +1.00
   * - ff_cold
     - 30.05
     - -0.68
     - 29.37
     - 30.00
     - -0.63
   * - sf
     - 29.52
     - -0.66
     - 28.86
     - 28.96
     - -0.10
   * - fs
     - 29.09
     - -0.63
     - 28.47
     - 28.54
     - -0.07

The model reads the block 1.00 dB high at ss_hot, against 0.17 dB at the point of the pass before. ``make prediction`` passes, since its limit is 1.5 dB, but the error is far above the 0.18 dB of the committed guard band. The shortfall lies in the block's bias rather than in its loops. core_ac, whose replica has an ideal feed, keeps 3.374 mA in the stages at ss_hot (on the extracted core), but the block draws 3.135 mA in all at ss_hot against 3.561 mA at tt (``signoff run signoff/dcamp.toml``). The loss bench feeds the same core, its load gates held by the ideal servo, from the block's vcm pin, and that core gives 25.89 dB at ss_hot (``signoff sim signoff/dcamp.toml loss --schematic --corner tt,ss_hot,ff_cold,sf,fs``) against 27.34 dB in core_ac on the schematic (first table above), while the loops themselves lose only 0.33 dB there.

The likely cause is the up-mirror. At one replica unit it is 1 to 7, and its diode unit carries 20 uA, twice the current of a unit of the 2 to 27 mirror of the pass before. The guard run's four-unit netlist, whose 1 to 27 mirror also runs 20 uA a unit, read 1.07 dB below its one-unit netlist at ss_hot (see Guard band). No run of the bias cell alone has checked this yet.

The loops' term of the model is 0.61 to 0.68 dB. The loss bench, wholly on the schematic, gives 0.16 to 0.33 dB for the same loop ("dcamp on the schematic"), so the model's term is 1.9 to 4.2 times the bench's loss. ``tests/loss.test`` (term-1) holds this ratio between 0.8 and 2.0, and the figures here lie outside that band at tt, ff_cold, sf and fs. term-1 is a listed miss in ``tests/known_misses``. The reason given there is that the loops hold every stage output about 5 mV above vcm, which raises the next stage's current and wins back part of the loss, so the bench's loss is not the term alone. A second simulation at tt, core_ac with each stage output loaded as a loop loads it (Rs to a loop input device, the load gate held by Cint) at the same operating point, gives 0.636 dB against the model's 0.643 dB (``tests/loss.test``, term-3), so the term itself holds and the loss bench carries more than the term. Away from ss_hot the excess of the term makes the model read the block low. That hides any other error of the model below the block, and the guard band's model error sees only the excess. The block's gain_1g9_125c at ss_hot is 23.95 dB on the schematic (``signoff run signoff/dcamp.toml``).

Current spread and cap
----------------------

``sizer/spread.tcl`` computes the sigma of the supply current from the kit's mismatch figures (``sg13g2_moslv_mismatch.lib``: A_vt of 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos, mobility 0.5 and 0.33 % um, and 2 nm of L and 4 nm of W a device) at the corner with the largest gm/Id, ff_cold (9.85/V).

.. list-table:: Sigma of the supply current at the design point, ff_cold (``make spread``)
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

The loops are counted at the architecture's budget of 3.3 mV an OTA. The up-mirror is counted at the exact ratio of 7.04, while the block draws 1 to 7. The design draws 3.379 mA in its stages, and with the replica (0.141 mA), the loops (0.010 mA), ibias (0.020 mA), the trim DAC's reference (0.010 mA) and 3.75 sigma (3 sigma and 0.75 sigma for the scatter of a 40-sample estimate) it comes to 4.270 mA. The cap at these scales is 4.000 mA of stage current, where the same sum reaches 4.999 mA.

``make spread-check`` runs ``benches/spread_dc.sp`` (the bias cell fed from 20 uA through the PMOS up-mirror, and the core with its load gates held) over 40 mismatch samples at ff_cold. It gives a sigma of 172.5 uA against 185.4 uA computed without the loops, a ratio of 0.930, inside two standard errors of a 40-sample sigma (11.3 % each). The mean is 3.531 mA and the mean plus 3 sigma 4.049 mA.

Unlimited budget
----------------

"Unlimited-budget optimum" derives the optimum of the paper's plain model in closed form: equal scaling ratios x between stages with x^7 = a b^2, where a is the ratio of output to input capacitance of the unit and b = w Rs CL. On our tables the plain gain rises up to the density where the load leaves saturation at tt, 82.4 uA/um, where x = 1.269, N = 26.1, 33.1 and 42.0, and the current is 83.4 mA, the wasteful reference (``tclsh sizer/sizer.tcl unlimited build/tables``). The plain model reads about 30 dB high, because the load's gds is far from negligible at 1.9 GHz. On the full model the optimum without neutralisers needs 20.2 mA (62.5 uA/um, 32.89 dB at tt) and with MIM neutralisers 28.3 mA (55.4 uA/um, 38.02 dB), both above the density bound of the design. These figures are from before this work and were not run again.

Perturbation
------------

``make perturb`` moves N2 and N3 by -30, -15, 0, +15 and +30 % at the design's budget and sets N1 to exactly the rest, so all 25 points hold the design's 12 units. The layout draws whole even scales only and refuses any other, so the points are simulated in a netlist form of their own. Each side of a stage is two halves of round(N) fingers, input and load alike, each 2.5 N um wide times a width factor. Each MIM neutraliser is N times the unit's cap_ff on a square plate of its exact size, also below the 2 um plate that the layout can draw. The design point is written in the same form.

A half of 2.5 N um in round(N) fingers has fingers wider or narrower than the unit's 2.5 um, and at the replica's vcm the current density follows the finger width. We therefore widen every input and load half by a width factor k, the unit's density over the density at the half's finger width. The PMOS load takes the NMOS factor, so it keeps its density and its gate. The MIM and any NMOS neutraliser are not widened.

The factors come from ngspice operating points at tt before the points run. The bias cell's replica unit sets vcm from the design density, and every finger width that the points need is one single-finger device at Vgs = Vds = vcm. The widened fingers move the density by up to 0.9 %, so a second pass reads the factor again at the widened fingers, and that factor is used. The second pass is left out when no finger moved, as on a grid of even scales. A finger of the unit's width is the unit's own device in the deck, so its factor is exactly 1. At even scales the form's transistors are then the drawn netlist's less the dummies, and ``tests/perturb.test`` holds the form of even scales to the drawn netlist's gain within 0.1 dB (form-drawn-gain) and a scale of 5.2 to two halves of 13 um times its factor in 5 fingers a side (form-halves). The layout refuses 5.2 (layout-refuses).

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

``make bench-optimiser`` evaluates the gain model on every even N2 and N3 from 2 to 16 at the design's budget, length, density and neutralisers, with N1 the rest, and sweeps the same grid in ngspice at tt and ss_hot. Both sides use the simulation form without wiring, so a MIM stage at N = 2 is simulated too. The grid's scales are whole, so every finger is the unit's 2.5 um, and the calibration takes one pass and gives a factor of 1 at every scale. Points where N1 falls below 2 are dropped and counted. Each side picks its best point by the worse of its two corners, and the two are taken to agree when the model's choice is within 0.2 dB of the sweep's best in ngspice gain. The wall times depend on the machine's load and are not tested.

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

- ``make guard`` at the committed point. Its model error would be at least the 1.00 dB that ``make prediction`` gives at ss_hot, and its one-unit sigma would be measured with the committed 1 to 7 up-mirror (see Guard band).
- The model against the block at the four crossings at the committed point, which only ``make guard`` runs.
- A run of the bias cell alone at ss_hot, to confirm the up-mirror as the cause of the block's low current there.
- ``make perturb-extracted`` at the committed point.
- The search at lengths other than 0.13 um after the first search of ``make size``.

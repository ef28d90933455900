Bias cell
=========

The bias cell ``dcamp_ref`` turns the 20 uA that enters the ``ibias`` pin into the replica's current, which sets vcm, and into the feed of the OTA tails. Every stage then carries N times the replica's current a unit, because the loops hold every stage output at vcm and the next stage's input sees the replica's Vgs and Vds. The cell is sized by the tool (``sizer/bias.tcl``), which owns the sizes' bias section, and written by the netlist writer.

Circuit
-------

``ibias`` enters through the shift resistor into the reference, a cascoded NMOS diode. The copy of the reference pulls the same current from the diode side of the PMOS up-mirror, whose output units feed the replica. The up-mirror is a low-voltage cascode mirror, and so is the reference, so that each mirror's bottom devices see the same drain voltage on both sides.

.. list-table::
   :header-rows: 1

   * - Instance
     - Role in the sizes
     - Drain, gate, source
     - Purpose
   * - XRSH
     - shift (rhigh)
     - ibias to ref
     - holds the NMOS cascodes' gates one IR drop above the bottoms' gates
   * - XMB, XMBC
     - reference, reference_cascode
     - refb ref vss, ref ibias refb
     - the reference diode and its cascode
   * - XMC, XMCC
     - reference, reference_cascode
     - copyb ref vss, pgate ibias copyb
     - the copy, whose bottom sits at the reference's drain (copyb = refb)
   * - XMK, XMQ
     - cascode_copy, cascode_bias
     - pcas ref vss, pcas pcas vdd
     - one finger of the reference feeding a narrow PMOS diode, the PMOS cascodes' gate
   * - XMUDk, XMUDCk
     - up, up_cascode, trimmed
     - upd pgate vdd, pgate pcas upd
     - the up-mirror's diode units, each finger narrowed to the replica's ratio
   * - XMUOk, XMUOCk
     - up, up_cascode
     - upo pgate vdd, vcm pcas upo
     - the up-mirror's output units into vcm (upo = upd)
   * - XMRk
     - the stage's input unit
     - vcm vcm vss
     - the replica, diode-connected
   * - XMFk, XMFCk
     - feed, feed_cascode
     - feedd pgate vdd, tail pcas feedd
     - one cascoded feed of the OTA tails' diode for each diode unit
   * - XMTk
     - the loop's tail
     - tail tail vss
     - the tail diode, tail_diode_units of the OTA's tail device
   * - XCV
     - decouple
     - vcm vss
     - decoupling MIM on vcm

The first cell had no cascodes. Its copy of ibias sat at vdd less the PMOS diode's Vsg, 0.36 V at ss_hot against a Vdsat of 0.47 V, and ran 11.6 % short in triode, and its up-mirror's outputs sat at vdd - vcm while the diode sat at its own Vsg, which cost 2 to 3 % more (design review V1). The block then drew 3.135 mA at ss_hot against 3.539 mA of its sizes.

Headroom
--------

Two places are tight, and they are tight at opposite corners.

- The up-mirror's outputs must work between vdd and vcm, which is 0.38 V at ss_cold (slow transistors, 1.08 V and -40 C, where vcm is highest). The bottom and the cascode each need their Vdsat there, so both run near weak inversion.
- A diode side holds its bottom and its cascode within one Vgs of its bottom. That Vgs is least for fast transistors at 85 C and 1.08 V (ff_hot), where the Vdsat of a device in weak inversion is also largest. So each cascode is made much wider than its bottom: the up-mirror's cascode is 4 times as wide, and the reference's has 60 times the reference's W/L at L = 2 um. The reference itself runs in moderate inversion, which gives it a larger Vgs for its Vdsat and better matching.

The PMOS cascodes' gate comes from a diode of its own, fed by one finger of the reference, and its width sets how the headroom is shared between the up-mirror's bottoms and cascodes. The NMOS cascodes' gate is the ibias pin, one resistor drop above the bottoms' gate, and the resistor's length sets how the reference's diode side is shared. Neither needs to be exact, because both mirrors are matched by construction and the two voltages only have to keep every device in saturation.

Sizing
------

``::sizer::bias::size`` sizes the cell for a stage design (its density, input unit and replica units). It tries the up-mirror's bottom unit and the reference from short lists, smallest device area first. For each pair it finds the cascode bias diode's width by bisection, so that the least saturation margin of the up-mirror's bottoms over the nine corners equals that of its cascodes, and then the shift resistor's length in the same way for the reference's bottoms and cascodes. Every bisection step runs one ngspice operating point of the cell and its replica at each of the five corners and four crossings, and reads every device's current, Vds and Vdsat. The first pair whose cell meets both limits at every corner and crossing is taken:

- every judged device keeps |Vds| at least 20 mV above its Vdsat;
- the replica stays within 1 % of its design current.

The up-mirror takes the nearest whole ratio of units to the replica's current over ibias with at most four diode units (7 to 1 for 140.8 uA). Whole units would leave the replica up to 1.8 % off (0.57 % short at 7.04), so the diode units' fingers are narrowed by the rest of the ratio on the 5 nm grid (``::sizer::sizes::diode_side``), and the sizes loader and netlist writer derive them from the density, ibias and the replica units. ``make size`` sizes the cell once for each density and replica count that it meets, prints the cell with the least margin of every device and the branch errors at every corner, and the loop sizing then reads the bias from the sizes.

Hand calculation
----------------

The error of each branch follows from one operating point of the cell:

1. Every device's saturation is checked first (|Vds| against Vdsat). A branch that holds a device out of saturation is reported and not computed, because its output resistance then says nothing.
2. The copy's error is the difference of its bottom's Vds from the reference's, times gds/Id of the two (their mean). The up-mirror's error is found the same way from its output unit's and diode unit's bottoms. The cascodes make both differences a few mV or less.
3. The rounding is the up-mirror's drawn ratio, by units and widths, times ibias over the replica's design current, less one. Only the 5 nm grid of the trimmed fingers is left.
4. The replica's error is the product of the three.

The trimmed diode units' fingers (4.965 um against the output units' 5 um at the design point) carry a little more than their width's share, which moves the up-mirror by -0.03 to -0.05 % in the bench (``make currents``). The hand calculation leaves that edge out.

``tclsh sizer/sizer.tcl currents design/dcamp.sizes netlist FOLDER`` runs the block's dc operating point at the five corners and four crossings, with the inputs at the vcm pin as in the dc bench, and prints each branch's error from the hand calculation and from the devices' own currents (the bench), with the replica's and each stage's current against the sizes. ``tests/bias_cell.test`` holds the hand calculation to the bench at ss_hot, the copy and the rounding within a tenth of the bench plus 0.005 % points, and the up-mirror and the replica within 0.15 % points for the trim's edge, which holds a trim up to the 1.8 % that whole units can leave. It shows that a copy or a rounding taken twice, left out or of the wrong sign is caught there. The up-mirror's own drain term at ss_hot (about 0.01 %) is below what the test resolves.

Stage currents
--------------

Each stage must carry N times the replica's current a unit within 2 % at every corner and crossing. The replica is biased at vcm, and stages 2 and 3 take their gates from the previous stage's outputs, which the loops hold at vcm plus their systematic common-mode error. At the stage's density a gate 1 mV high adds about 1 % of current, so the error must stay near 2 mV.

We hold the error in the loop sizing, as a constraint with its least margin printed, rather than bias the replica with the same error. The error comes from the OTA's finite gain and the mismatch of its mirrors' drains, and it moves with the load gate's voltage, which differs from stage to stage and corner to corner. A replica would have to copy a whole loop at the load gate's voltage to see the same error, which costs a seventh OTA with its own Cint and start-up, whereas the loop sizing already evaluates every candidate at every corner and crossing.

Results
-------

The committed cell, as ``make size`` sized it for N = 4, 4, 4 at 28.19 uA/um with one replica unit (the last pass of ``make fixed-point``):

.. list-table::
   :header-rows: 1

   * - Role
     - Size (um)
     - Least saturation margin (V)
   * - reference
     - 6/8, 3 fingers
     - 0.029 (ss_bcs), its copy 0.027 (ss_bcs)
   * - reference_cascode
     - 90/2, 18 fingers
     - 0.026 (ff_hot), the copy's 0.028 (ss_hot)
   * - shift
     - rhigh 0.5/0.8
     -
   * - cascode_copy
     - 2/8
     - 0.064 (ss_bcs)
   * - cascode_bias
     - 2.95/1
     - diode
   * - up
     - 40/1, 8 fingers (diode unit 39.72/1)
     - 0.032 diode unit, 0.034 output unit (ff_hot)
   * - up_cascode
     - 160/1, 32 fingers (diode unit 158.88/1)
     - 0.032 diode unit (ff_hot), 0.089 output unit (ss_bcs)
   * - feed, feed_cascode
     - 4/1 and 16/1
     - 0.035 (ff_hot), 0.503 (ss_bcs)

The up-mirror is 1 diode unit to 7 output units, and the tail diode has 12 units of the loop's tail. The devices take 2143 um2. The least margin, 26 mV, is the reference's cascode at ff_hot, as the headroom section expects. The cell draws ibias and its copy (20 uA each), 6.7 uA in the cascode bias branch, the replica's 141.0 uA and 2.0 uA of feed, which ``::sizer::bias::supply_ma`` counts with the stages and the OTAs (3.574 mA in all).

The block's branch currents on the schematic, from ``make currents SIM_JOBS=8``, the replica against its design current and each stage against N times the replica a unit:

.. list-table::
   :header-rows: 1

   * - Corner
     - Replica (uA)
     - Replica (%)
     - Stage 1 (%)
     - Stage 2 (%)
     - Stage 3 (%)
     - Output common mode, stages 1 to 3 (mV)
   * - tt
     - 141.10
     - +0.10
     - +0.05
     - +0.94
     - +0.94
     - 0.97, 0.96, 0.96
   * - ss_hot
     - 140.87
     - -0.06
     - -0.02
     - -0.41
     - -0.41
     - -0.46, -0.45, -0.45
   * - ff_cold
     - 141.26
     - +0.22
     - +0.09
     - +1.94
     - +1.93
     - 1.87, 1.86, 1.86
   * - sf
     - 141.10
     - +0.11
     - +0.04
     - +0.92
     - +0.91
     - 0.95, 0.94, 0.94
   * - fs
     - 141.09
     - +0.10
     - +0.05
     - +0.96
     - +0.95
     - 0.98, 0.98, 0.98
   * - ss_cold
     - 140.84
     - -0.08
     - -0.04
     - -0.88
     - -0.88
     - -0.86, -0.86, -0.86
   * - ff_hot
     - 141.09
     - +0.10
     - +0.09
     - +1.42
     - +1.41
     - 1.53, 1.52, 1.52
   * - ss_bcs
     - 140.85
     - -0.07
     - -0.02
     - -0.41
     - -0.41
     - -0.46, -0.45, -0.45
   * - ff_wcs
     - 141.23
     - +0.20
     - +0.09
     - +1.94
     - +1.93
     - 1.87, 1.86, 1.86

The replica is within 0.22 % and every stage within 1.94 % at the five corners and the four crossings. Stages 2 and 3 follow the loops' common-mode error at about 1 % a mV. At ff_cold and ff_wcs they keep only 0.06 % points to the 2 % limit, with the loops' error at 1.87 mV against the loop sizing's 2 mV. ``tests/bias_cell.test`` (currents-block-1) runs the same check on the committed netlists at every corner and crossing. The first cell's block read -11.4 % of its supply current at ss_hot.

Hand calculation against the bench, in %, from the same run (hand / bench):

.. list-table::
   :header-rows: 1

   * - Corner
     - Copy
     - Up-mirror
     - Rounding
     - Replica
   * - tt
     - +0.0939 / +0.0918
     - +0.0242 / -0.0138
     - +0.0262 / +0.0262
     - +0.1443 / +0.1038
   * - ss_hot
     - -0.0437 / -0.0449
     - -0.0084 / -0.0427
     - +0.0262 / +0.0262
     - -0.0260 / -0.0588
   * - ff_cold
     - +0.1855 / +0.1826
     - +0.0627 / +0.0126
     - +0.0262 / +0.0262
     - +0.2746 / +0.2208

No device is out of saturation at any corner or crossing. The copy agrees within 0.003 % points. The up-mirror's bench runs 0.03 to 0.05 % points below the hand figure at every corner, which is the trimmed fingers' edge named above, and the rounding is the 5 nm grid of those fingers.

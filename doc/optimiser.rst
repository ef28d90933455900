Optimiser and design point
==========================

``make size`` writes ``design/dcamp.sizes`` with ``sizer/optimise.tcl``: the least supply current whose gain at the worst corner of the specification reaches 22 dB plus a guard band of 1.5 dB, within the cap that the current's spread leaves under 5.0 mA. The search reads the device tables and the wiring table only, through the gain model ("Gain model"). The committed sizes are held equal to a fresh build by a [[rebuilt]] entry, and the core is drawn, netlisted and signed off from them.

Design point
------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Stage current
     - 3.047 mA (3.045 mA in core_ac at tt)
   * - Scales N1, N2, N3
     - 4, 4, 4
   * - Unit
     - 5 um in 2 fingers, L = 0.13 um, input and load
   * - Density, overdrive at tt
     - 25.39 uA/um, 0.175 V
   * - Neutralisers
     - MIM on stages 1 and 2, 2.5456 fF a unit (2.55 um square plates)
   * - Budget cap at these scales
     - 4.000 mA of stage current
   * - Area
     - 501.2 um2

The design is bound by the gain goal at ss_hot and by the smallest scale that a MIM stage can draw. Stages 1 and 2 sit at 4, the least even scale whose MIM reaches the 6.32 fF of a 2 um plate, and the worst-corner gain is 0.002 dB over the goal in the model. The loads keep 0.145 V of |Vds| over Vdsat and their gates 0.138 V inside the loop amplifier's range, at every corner and at the crossing of slow transistors, -40 C and 1.08 V. ``make size`` prints every margin, the least first.

.. list-table:: Gain at 1.9 GHz in dB at the design point (``make prediction``)
   :header-rows: 1

   * - Corner
     - Model
     - Schematic
     - Model with wiring
     - Extracted
   * - tt
     - 27.88
     - 27.94
     - 25.21
     - 25.44
   * - ss_hot
     - 26.23
     - 26.38
     - 23.50
     - 23.66
   * - ff_cold
     - 28.72
     - 28.77
     - 26.28
     - 26.66
   * - sf
     - 28.29
     - 28.31
     - 25.57
     - 25.71
   * - fs
     - 27.79
     - 27.84
     - 25.17
     - 25.44

The model is within 0.15 dB of the schematic and 0.38 dB of the extracted core at every corner, so proof:prediction is closed. At ss with 125 C the core gives 24.98 dB on the schematic and 22.22 dB after extraction (``signoff sim signoff/dcamp.toml core_ac --corner ss_hot --at temp=125``).

Note that the guard band is spent on the core alone. The loops, whose loss row allows 1.5 dB, will load every node, so the block's gain_1g9 at ss_hot will sit near 22 dB at this current. The guard band is to be set again from the first extracted block with its loops, as planned.

Search
------

For a budget, N1 follows from N2, N3 and the current. ``::sizer::optimise::search`` takes every length of the tables (0.13 to 1.0 um), every overdrive from 0.075 to 0.25 V at tt in steps of 25 mV (which fixes the density), and four neutraliser sets (MIM on stages 1 and 2, on all three, on stage 1, none). For each it evaluates a coarse grid of N2 and N3 (2 to 24) and refines the best point by golden section along N2 and then N3. Every candidate is judged by its gain at the worst of the five corners. A density is refused where a load leaves saturation or a load gate leaves the loop amplifier's range at any corner or at the crossing, and a MIM stage is refused below the smallest plate.

The layout draws even scales only, so the refined point is rounded to the even scales around it, and the density is set again so that each rounding spends the whole budget. ``::sizer::optimise::design`` then bisects the budget to 0.02 mA for the least current that reaches the goal. Every length is searched at the upper end, and the bisection keeps the lengths within 3 dB of the best there. At 5.0 mA the best worst-corner gains are 28.31 dB at 0.13 um, 25.32 dB at 0.18 um, 20.33 dB at 0.25 um and 13.43 dB at 0.35 um, and no density at 0.5 or 1.0 um passes the bounds inside the tables. ``make size`` takes about 50 s.

Current spread and cap
----------------------

``sizer/spread.tcl`` computes the sigma of the supply current from the kit's mismatch figures (``sg13g2_moslv_mismatch.lib``: A_vt of 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos, mobility 0.5 and 0.33 % um, and 2 nm of L and 4 nm of W a device) at the corner with the largest gm/Id, ff_cold (10.19/V).

.. list-table:: Sigma of the supply current at the design point, ff_cold (``make spread``)
   :header-rows: 1

   * - Source
     - Sigma (uA)
   * - replica, one 5 um unit, moving every stage
     - 167.0
   * - ibias up-mirror, 1:6.35 in 4/1 um PMOS units
     - 24.9
   * - stage 1, 2 and 3 devices, each
     - 21.4
   * - loops 1 and 2, 3.3 mV of offset each side, each
     - 25.3
   * - loop 3
     - 1.2
   * - all, in quadrature
     - 176.6

The length term of each device is large, because the current at L = 0.13 um rises with L by about 11.6 /um at ff_cold and the kit draws 2 nm of L per instance. The design draws 3.047 mA, and with the replica (0.127 mA), the loops (0.010 mA), ibias (0.020 mA), the trim DAC's reference (0.010 mA) and 3.75 sigma (3 sigma and 0.75 sigma for the scatter of a 40-sample estimate) it comes to 3.876 mA. The cap at these scales is 4.000 mA of stage current, where the same sum reaches 5.0 mA.

``make spread-check`` runs ``benches/spread_dc.sp`` (the bias cell fed from 20 uA through the PMOS up-mirror, and the core with its load gates held) over 40 mismatch samples at ff_cold. It gives a sigma of 161.2 uA against 172.9 uA computed without the loops, a ratio of 0.933, inside two standard errors of a 40-sample sigma (11.3 % each). The hand-sized first slice at 4.48 mA would have come to 5.607 mA, so the spread alone rules it out.

Unlimited budget
----------------

"Unlimited-budget optimum" derives the optimum of the paper's plain model in closed form: equal scaling ratios x between stages with x^7 = a b^2, where a is the ratio of output to input capacitance of the unit and b = w Rs CL. On our tables the plain gain rises up to the density where the load leaves saturation at tt, 82.4 uA/um, where x = 1.269, N = 26.1, 33.1 and 42.0, and the current is 83.4 mA, the wasteful reference (``tclsh sizer/sizer.tcl unlimited build/tables``). The plain model reads about 30 dB high, because the load's gds is far from negligible at 1.9 GHz. On the full model the optimum without neutralisers needs 20.2 mA (62.5 uA/um, 32.89 dB at tt) and with MIM neutralisers 28.3 mA (55.4 uA/um, 38.02 dB), both above the density bound of the design.

Perturbation
------------

``make perturb`` moves N2 and N3 by -30, -15, 0, +15 and +30 % at the design's budget, rounds them to even scales (at least 4 with a MIM), re-derives N1, and runs every distinct point in ngspice on the schematic with the wiring table's capacitances added, at tt and ss_hot. ``make perturb-extracted`` draws and extracts every point and runs the same bench on the extracted netlist, outside CI.

.. list-table:: Gain at 1.9 GHz in dB, 3.047 mA at every point
   :header-rows: 1

   * - N1, N2, N3
     - Schematic with wiring, tt
     - ss_hot
     - Extracted, tt
     - ss_hot
   * - 4, 4, 4 (design)
     - 25.26
     - 23.61
     - 25.44
     - 23.66
   * - 6, 4, 2
     - 22.42
     - 20.73
     - 22.36
     - 20.54
   * - 4, 6, 2
     - 20.84
     - 19.32
     - 20.64
     - 18.99

No point beats the design, so proof:perturbation is closed. At this small design the grid holds three distinct points only, because most moves round back to 4 and the others leave N1 below the 4 that its MIM needs, so the check is weak here. On the hand-sized first slice (4, 4, 8 at 4.48 mA) the same two commands, run with SIZES set to its sizes, had found 6, 4, 6 better by 0.58 dB at tt on the schematic and by 0.39 dB after extraction.

``make bench-optimiser`` sweeps the same grid in ngspice at tt on the schematic against the model. Both find 4, 4, 4 best. The sweep takes 3 runs and 0.66 s, the model 3 evaluations and 0.39 s, of which 0.35 s reads the tables; a point takes 220 ms of the sweep and 20 ms of the model.

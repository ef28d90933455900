Design review
=============

These tables record the findings of the design review of "sunstage-sizer architecture", taken before any design work, the cases of a second review raised later against the architecture and the specification, the findings of a third review taken before the optimiser, and those of a review taken before the block and of one at the block on the schematic. Each row gives the failing case, the fix, and the test or run that covers it. Where the covering test does not exist yet, the row names the step of the architecture's "Order of work" that builds it. The steps are called after that section: device tables, redraw, gain model, optimiser, loops (the sized dcamp with its loops and replica), benches, layout, views, calibration (latch, trim DAC and FSM) and crossings. Figures quoted from our own runs name the command that made them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A five-transistor OTA with an NMOS pair cannot pull the PMOS load gates below its tail node (0.48 to 0.56 V), while a load at ss_hot needs about 0.45 V. The loads starve and the outputs collapse.
     - high
     - Symmetrical current-mirror OTA with an output range to about 0.15 V from either rail. The optimiser keeps every load gate inside that range at the five corners and the four crossings, with 0.121 V of least margin at the design point (``make size``). The loop sizing holds the OTA's drive over every load gate, less the Vdsat of its mirrors, at the same points, with 0.101 V of least margin (ss_hot).
     - The dc bench on the block's schematic (``benches/dc.sp``) prints the lowest and highest load gate and every stage's common-mode error. The loops' OTAs hold the gates at 0.310 V (ss_hot) to 0.678 V (ff_cold) with cm_error at most 1.86 mV at the five corners, and at 0.272 V (ss_cold) to 0.678 V (ff_wcs) with cm_error of -0.86 to 1.86 mV at the crossings (``signoff sim signoff/crossings.toml ac dc --schematic`` at the nine points, and ``make crossings SIM_JOBS=8``), as in "dcamp on the schematic". ``tests/loops.test`` (range-past) fails a drive that cannot reach the load gate.
   * - R2
     - A tail source at vcm of 0.70 V has no headroom (source at 0.05 to 0.13 V), so a stage loses about 2 dB.
     - high
     - Pseudo-differential stages without a tail, biased through a replica of the unit device. ``dcamp_core`` is built so, and its current is a ratio of the replica current at every corner.
     - ``core_ac`` prints idd_ma at all five corners in ``signoff run``. ``make currents`` runs the block's dc operating point at the five corners and the four crossings and holds the replica to its design current and each stage to N times the replica within 2 %: the replica is within 0.22 % and every stage within 1.94 % (ff_cold) on the schematic, as in "Bias cell", section Results. ``tests/bias_cell.test`` (currents-block-1) runs it in CI, and currents-1 fails an error just past 2 % of either sign for the replica and each stage.
   * - R3
     - The model's operating-point capacitances are intrinsic only, so the gain budget at ss_hot was optimistic.
     - high
     - Capacitances from AC admittances. The first-order note ("dcamp_core, first slice") takes every capacitance from AC currents, and separates Cgd (gate current from the drain) from Cdg (drain current from the gate), which differ by a third. Neutralisation is decided stage by stage.
     - ``make prediction`` holds the gain model, built from the tables and the wiring table, to core_ac within 1.5 dB at every corner on the schematic and extracted; at the hand-sized point it reads within 0.2 dB ("Gain model"). ``tests/table_check.test`` holds every table to a second simulation of a 20 um device at all seven table corners (``make test``). The feasibility estimate (``make estimate``, "Device tables and gain feasibility") gives 27.05 dB at ss_hot for 4.9 mA in the stages at 10 fF of wiring a node and 25.55 dB at 20 fF. It is held to ngspice on the same chain within 0.3 dB (``tests/estimate.test``). Its 5 um units read 1.3 to 1.8 dB below the drawn devices (``make forms``), which the gain model accounts for.
   * - R4
     - About 90 core-minutes of CI work exceed 60 minutes on two cores.
     - high
     - CI time is measured from the first slice on, and every bench keeps its run short.
     - ``.ci/run`` prints the wall time of each step. The figure of each landing is in its closing note.
   * - R5
     - 4.7 mV sigma per OTA leaves no margin for a 40-sample 3-sigma statistic.
     - medium
     - Budget 3.3 mV sigma per OTA and a mean below 3 mV. The loop sizing holds 3.3 mV an OTA at every corner and crossing, each pair weighted by its gm/Id (see U3).
     - The sized loop reads 2.94 to 3.29 mV an OTA in the tool, and the offset binds it at ff_hot (``make size``). ``tests/loops.test`` (offset-past) fails a sigma just past 3.3 mV. offset_3sigma on the block's schematic over 40 samples lies within 11.53 mV (ss_hot, mean plus 3 sigma) at every corner, against 20 mV (``signoff run``). Over 200 samples the output offset has a sigma of 4.018 to 4.292 mV, about 3 mV an OTA, and a mean of -0.018 to -0.031 mV (``make mc N=200 SIM_JOBS=8``). After extraction with resistance offset_3sigma lies within 14.76 mV (ss_hot, mean plus 3 sigma) against 20 mV (``signoff run``, "dcamp", section Results after extraction).
   * - R6
     - A fixed-current trim step follows the resistor corner, and a steering DAC shifts the common mode.
     - medium
     - Sign-magnitude DAC that sources on one side and sinks on the other, its unit current set from a reference across a matched rhigh.
     - Not built yet. The DAC transfer bench comes with the calibration step.
   * - R7
     - The calibration is proven without noise, so the last decisions are coin flips that the bench cannot show.
     - medium
     - Fixed-seed noise in the calibration bench, sized from the noise bench, and a majority of M reads per step.
     - Not built yet. See case S2 below for the size of that noise.
   * - R8
     - The OTA transconductance is lowest at ss_hot, and gain_10k fails there with a 1 pF integrator.
     - medium
     - Cint sized from gm_ota at ss_hot, OTA gain of at least 40 dB, gain_10k at ss_hot a constraint of the loop sizing. The loop sizing holds gain_10k at every corner and crossing directly, and it does not size for the OTA's DC gain.
     - The sized loop keeps 23.119 dB under -20 dB at ss_hot in the tool (``make size``), and ``tests/loops.test`` (gain-10k-past) fails a gain just above -20 dB. gain_10k on the block's schematic is at most -43.32 dB (ss_hot, ``signoff run``) and -48.23 dB at the crossings (ss_bcs, ``make crossings SIM_JOBS=8``). No bench prints the OTA's DC gain at the sized loop. After extraction gain_10k is at most -60.19 dB (ss_hot, ``signoff run``).
   * - R9
     - Two planted faults (last pair halved, Cint open) may survive the rows named for them.
     - medium
     - Each fault is run through the model first, the open capacitor gets an lvs entry too, and a survival is listed as a miss. The guard band is never lowered.
     - The shorted output pair is planted on the core's layout (``[[fault]] short_outputs``, caught by lvs), and the open Cint on the loop's layout (``tests/faults/open_cint.patch``: ``[[fault]] open_cint``, caught by lvs in every CI run). The two entries on rows, open_cint_gain_10k and half_width (``tests/faults/half_width.patch``, the last stage at scale 2), run with ``signoff run --release`` only, because each needs a clean run of the specification that CI's hour cannot hold. Through the model first: the loop sizing's gain_10k term is proportional to the capacitance on the load gate, so an open Cint suppresses 10 kHz more, and the extracted block with every Cint open gives -86.3 dB at tt against -20 dB (one ngspice run of the fault's ac deck with rshunt), so open_cint_gain_10k survives and is a miss ("dcamp", section Not run). The gain model gives the half-width sizes 19.95 dB at ss_hot with the loops' term and the wiring table, against 24.14 dB at the design point, so that fault would be caught, but the layout cannot draw it: at scale 2 the last stage's outn bus has no room for its tap, which is a miss of the layout script.
   * - R10
     - Stage gains at 1.9 GHz are small, so neutralisation gains little, and stage 3's neutraliser only loads the 400 fF node.
     - high
     - Neutralisation stage by stage, stage 3 without. With MIM neutralisers, which have no junction, stages 1 and 2 gain 2.8 dB at tt and 2.9 dB at ss_hot in the worksheet, and a stage 3 MIM would add only 0.1 to 0.2 dB (``tclsh doc/first_order.tcl``). The core gives 28.13 dB at ss 125 C on the schematic and 25.46 dB after extraction (``signoff sim signoff/dcamp.toml core_ac --corner ss_hot --at temp=125``, with and without ``--schematic``).
     - ``core_ac`` at every corner in ``signoff run``. The feasibility estimate (``make estimate``) gives 25.58 dB for slow transistors at 125 C and 4.9 mA, and a density limit of 44.7 uA/um for the loads at 1.08 V, set at ss and 125 C rather than at the slow, cold crossing. Its best design at 4.9 mA and 10 fF neutralises stage 3 too, with a plain capacitor, while its best designs at 3.0 and 4.0 mA do not. gain_1g9 and gain_1g9_125c on the block's schematic give 26.70 dB at ss_hot and 25.29 dB at ss and 125 C at the present design point (``signoff run``), and after extraction with resistance 23.44 dB at ss_hot and 22.03 dB at ss and 125 C (``signoff run``).
   * - R11
     - A full-finger replica costs 75 to 150 uA, and a narrow one sets the stages 1.3 to 1.5 times too high.
     - medium
     - The replica is whole units of the stage (5 um each), fed from ibias by an up-mirror, and counted in the bias current. ``make size`` chooses the number of units against the gain's measured spread.
     - The block's bias cell ``dcamp_ref`` holds one replica unit (0.141 mA at the design density) fed by a cascoded 1 to 7 PMOS up-mirror from ibias, whose diode unit is trimmed in width to the exact ratio, and the sizes loader refuses any other count of units (``tests/block_netlist.test``, ref-trim-1). The replica is within 0.22 % of its design current at every corner and crossing (``make currents``). supply_current on the block's schematic is 3.563 to 3.628 mA, and supply_current_mc at most 4.217 mA (``signoff run``).
   * - R12
     - A 5 nA trim step has no workable reference.
     - medium
     - The DAC's requirements are stated, with two candidates to choose from on their figures.
     - Not built yet. The DAC transfer bench comes with the calibration step.
   * - R13
     - The OTA's own mirror is the loop's second pole, leaving about 45 degrees at ff_cold.
     - medium
     - The loop sizing includes both mirror poles and the Rs pole, takes the mirrors' gates at their own current, and requires 64 degrees at every corner and crossing in the tool, so that the loop-gain bench gives 63. A second simulation of one loop found the drain-charge zeros of the long OTA devices, which the model now carries ("Control loop worksheet", section Phase margin and common mode in the tool).
     - The sized loop keeps 0.468 degrees over 64 degrees at ff_cold in the tool (``make size``), and ``tests/loops.test`` (margin-past) fails a margin just under 64 degrees. The loop-gain bench (``benches/loopgain.sp``, Middlebrook's double injection on ``dcamp_probe``) gives at least 64.47 degrees for all six loops at the five corners and the four crossings, ff_cold the least (``signoff run`` and ``signoff sim signoff/crossings.toml loopgain --schematic``). ``tests/loops.test`` holds the tool within 1 degree of the bench at ff_cold and ss_hot, and ``tests/worksheet.test`` holds the bench to the hand worksheet at tt. After extraction a loop broken between its stage output and its Rs keeps less than 60 degrees at tt and ff_cold, so the row fails and stays open in ``signoff/pending``, while the start-up and hold benches meet their rows on the extracted block at every corner ("dcamp", section Results after extraction).
   * - R14
     - Stage 1's current follows the driver's common mode (53 % more at 50 mV above vcm).
     - low
     - The datasheet states the input common-mode tolerance, and a dc case 25 mV off vcm is kept as a listed case.
     - Not built yet. The dc case comes with the benches step.

Second review
-------------

These cases were raised from the architecture and the specification alone. We ran the shortest simulation that shows each, where one exists today.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The replica moves all three stages together, and the supply_current row has no mismatch samples, so the 3-sigma spread is never judged.
     - high
     - The case holds. With the unit replica in the bench, 40 mismatch samples at tt give a core current with a mean of 4.48 mA and a sigma of 0.22 mA, or 4.9 %, over a range of 4.06 to 4.93 mA (``signoff sim signoff/dcamp.toml core_ac --schematic --corner tt --samples 40``). Mean plus 3 sigma is 5.14 mA for the stages alone. A binding row supply_current_mc (dc.idd_ma, 3 sigma of 40 samples, every corner, at most 5.0 mA) is added to our configuration. The tool must reserve this spread when it sets the stage current, and the replica's area (and so its Vth sigma) is a free variable of that choice.
     - ``make spread`` computes the sigma from every source at ff_cold (189.5 uA at the design point), and ``make size`` designs within the cap it leaves, 3.976 mA of stage current, where the current with 3.75 sigma and every branch of the bias cell reaches 5.000 mA. It also chooses the replica units against the gain's measured spread over 200 samples, one unit here, and a new count wins only by more than two standard errors ("Optimiser and design point", section Replica units). ``make spread-check`` holds the computed sigma to 40 samples of a dc bench with the up-mirror (ratio 0.930, within two standard errors, at the committed point). supply_current_mc on the block's schematic is at most 4.217 mA (ff_cold, ``signoff run``), and 200 samples give a mean plus 3 sigma of at most 4.218 mA (ff_cold, ``make mc N=200 SIM_JOBS=8``). The row stays open in ``signoff/pending`` until the block is extracted.
   * - S2
     - The chain's mid-band gain is far above 22 dB, so the noise at the latch is far above what scaling the 1.9 GHz density suggests, and a majority vote sized for a few mV picks wrong codes.
     - high
     - The case holds, and is worse than stated. With the ideal servo the core's differential output noise from 1 MHz to 20 GHz is 84 mV rms at tt and 57 mV at ss_hot, against 173 nV/rtHz at 1.9 GHz (``core_ac``, out_noise_rms_mv and out_noise_1g9_nv). The noise bench must integrate the output noise over the whole band with the inputs as in calibration, and the calibration bench must use that rms value and its bandwidth and size M from it.
     - ``core_ac`` prints the integrated figure at every corner now. The noise and calibration benches come with the benches and calibration steps (``bench:noise``, ``proof:calibration``).
   * - S3
     - trim[4:0] has no half step, so the last decision cannot round, and 10 % step error leaves more than 1 mV.
     - medium
     - The case holds by the code arithmetic: sign and four magnitude bits in 2 mV steps reach only even millivolts, so an offset of 5.9 mV ends at 4 mV. The DAC gets a signed half-step control that the FSM drives only in its last decision, the largest step stays at or below 2 mV, and planted offsets lie between codes at both signs.
     - Not built yet. The DAC and FSM come with the calibration step (``latch:trimdac``, ``latch:fsm``).
   * - S4
     - The startup figure judges settling against the last transient value, so an output that never leaves a rail, or a plateau while the load gates slew, passes.
     - medium
     - The case holds for the startup figure as first defined. The startup bench will judge settling against the dc bench's operating-point outputs at the same corner, run a fixed time past the slewing phase, and fail when the outputs never reach that level.
     - ``benches/startup.sp`` judges both outputs against the operating point of the same deck, runs 150 us, and reads a run that ends more than 5 mV away as the whole run. startup on the block's schematic is at most 45.0 us (ss_hot, ``signoff run``), and ``make startup-mc`` settles every one of 40 samples at ff_cold and ss_hot (at most 51.399 us).

Review before the optimiser
---------------------------

This review read the architecture as revised after the first slice, and the steps that follow it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The budget cap counts only the replica's spread and the nominal 3-sigma point, so the up-mirror, the stage devices, the loops' offsets, the largest gm/Id (ff_cold) and the scatter of a 40-sample estimate are left out.
     - high
     - The cap is computed at the corner with the largest gm/Id from every spread source, keeps a further 0.75 sigma below 5.0 mA, and is checked by a 40-sample dc run of the bias cell with its up-mirror and the core.
     - ``make spread`` (``sizer/spread.tcl``) takes the replica, the up-mirror, every stage and the loops' offsets at the corner of the largest gm/Id, adds the stated allowances and 0.75 sigma, and gives the cap (4.000 mA of stage current at the design's scales). ``make spread-check`` compares it with 40 samples of ``benches/spread_dc.sp`` (172.5 uA sampled against 185.4 uA computed without the loops, within two standard errors), and ``tests/spread.test`` holds each term to a hand calculation. supply_current_mc on the block's schematic is at most 4.341 mA (``signoff run``).
   * - T2
     - ``core_ac`` feeds a fixed 140 uA into a fixed 5 um replica, so a core sized at another density runs at the wrong current in the reference bench.
     - high
     - The netlist writer writes the bias of the sizes as a cell of its own (``netlist/dcamp_bias.spice``: the replica as whole input units and its feed at the design density), supplied to the benches through the configuration's spice include, and ``core_ac`` instantiates it. The cell is a bench cell, so its ideal feed never enters a signed-off block.
     - ``tests/bias.test`` holds core_ac's idd_ma at tt to the model's stage current within 2 % (3.380 against 3.383 mA at the present design point, ``signoff run``), and a [[rebuilt]] entry holds the committed cell to the sizes.
   * - T3
     - The wiring table, the design point and the perturbation grid would be fitted to a floorplan that is redrawn at once, and the tables, three extracted cores and an extracted grid would swell CI.
     - high
     - The core is redrawn first with MIM neutralisers and short output nodes, and the optimiser is split into the gain model and the search. The tables run one ngspice process a device and corner, and the extracted perturbation grid is a recorded run outside CI.
     - ``make tables`` runs 14 ngspice processes in 18 s in CI (``.ci/run``, wall time of the tables step). The redraw is in "dcamp_core, first slice", sections Layout and Gain after extraction. The search uses the wiring table of the redrawn core, ``make perturb`` runs on the schematic with the wiring table's capacitances in CI, and ``make perturb-extracted`` is a recorded run outside CI ("Optimiser and design point"). Each closing note gives CI's wall time.
   * - T4
     - The worksheet's low reading, the double-counted NMOS neutraliser junction and a loop allowance cancel against the extracted core, so the prediction proof passes while the model is 1.1 dB off.
     - medium
     - The model is compared in the bench's own configuration, its error on the schematic, the wiring term and the rest of the extraction loss are printed apart, and both agreements are required. The MIM neutralisers remove the double count. The device form is a further term, 1.3 to 1.8 dB at the first slice (``make forms``), which the model carries through the tables' wide twins.
     - ``make prediction`` in CI prints the schematic error, the wiring term and the rest of the extraction loss apart at every corner, and fails when either error passes 1.5 dB. At the hand-sized point each term is within 0.21 dB ("Gain model").
   * - T5
     - The tables hold neither ss at -40 C nor \|Vds\| below 0.4 V, so they cannot judge where the load leaves saturation at the slow, cold, low-supply crossing.
     - medium
     - The tables hold ss at -40 C and \|Vds\| from 0.25 to 0.85 V. In them the load's bound is 44.7 uA/um, set by ss at 125 C and 1.08 V, and the cold crossing keeps 12 mV of margin there (``make estimate``).
     - ``make tables`` in CI holds ss at -40 C and \|Vds\| down to 0.25 V, and ``tests/estimate.test`` (bound-just-past) refuses a density just past the bound. The gain model reports the load's saturation margin at every corner. The search's own constraint test comes with the optimiser step.

Review before the block
-----------------------

This review read "sunstage-sizer architecture" and the three work items of the block (the block on the schematic, the loops sized by the tool, the block's layout) against the core as built at N = 4, 4, 4 and 3.05 mA, with runs of the kit's models on copies of the core's bench. U6 and U7 come from its crossing runs and 300-sample draws.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1
     - With Rs of 200 kohm and 0.45 pF on each load gate the schematic core loses 1.25 dB at ss_hot and 1.36 dB at ff_cold, before any tap wiring, and each fF of tap adds 0.17 to 0.2 dB.
     - high
     - Rs of about 50 kohm and Cint of about 0.9 pF, the gate-hold term in the model's loops' term, and a schematic loss of at most 0.9 dB in the loop sizing, so that 0.6 dB remains for the taps' wiring. The sized loop has Rs of 0.5 by 10 um (32.7 kohm at tt) and Cint of 2.172 pF at tt, which the phase margin needs, and keeps 0.043 dB under 0.9 dB in the model (ss_bcs, ``make size``).
     - The loss bench wholly on the schematic gives 0.54 to 0.65 dB at the five corners and 0.35 to 0.90 dB at the crossings, ss_bcs the most (``signoff sim signoff/crossings.toml loss --schematic`` at the nine points), held to the row by ``tests/loss.test`` (schematic-1). ``tests/loss.test`` (term-1, term-2) holds the model's loops' term to that bench within 0.8 to 2.0 times, and ``tests/model.test`` (design-loop-term) holds the term on the stage outputs and off the input. term-1 passes now that the loops hold the outputs within 2 mV of vcm; at the previous loops, which held them 5 mV high, the bench read 0.16 to 0.33 dB and term-1 was a listed miss. A second simulation at tt, core_ac with each stage output loaded as a loop loads it (Rs to a loop input device, the load gate held by Cint) at the same operating point, gives 0.636 dB against the model's 0.643 dB (``tests/loss.test``, term-3), so the term itself holds and the loss bench carries more than the term. ``tests/loops.test`` (loss-past) fails a loss just past 0.9 dB. After extraction, with both the block and the core extracted with resistance, the loss is 0.97 to 1.40 dB at the five corners, ff_cold the most (``signoff sim signoff/dcamp.toml loss``), so the taps and the block's wiring take 0.4 to 0.8 dB over the schematic's loss, about the 0.6 dB allowance. The allowance in the loop sizing has not been replaced with this figure yet, and the design point was not regenerated. A trial that replaced it (0.64 dB for the model, the row's 1.5 dB less 0.86 dB), with the block's wiring in the wiring table and the model's excess over the extracted block in G, sized N = 4, 4, 6 at 25.22 uA/um with Rs of 0.5 by 17 um (commit 874a014 on the branch block-wiring). Its sign-off run gave 1.20 to 1.46 dB of loss after extraction against 0.33 to 0.47 dB on the schematic (``signoff sim signoff/dcamp.toml loss --schematic``), 1.13 dB apart at ff_cold, so the taps' share is no constant of the layout, and the trial was not adopted.
   * - U2
     - Writing a fractional scale as whole units plus a narrow device biases a perturbation point by 0.16 to 0.70 dB, more than the 0.5 dB the proof resolves.
     - high
     - Every point of the grid, the design included, in one simulation-only form of two halves a side, each 2.5 N um wide in round(N) fingers and widened by a width factor that keeps the unit's density, the MIM scaled, with each point's current held within 0.5 % of the budget.
     - ``make perturb`` runs all 25 points in that form with the wiring table at tt and ss_hot. Every point draws within 0.5 % of the design's current and none beats it by 0.5 dB (``make perturb PERTURB_JOBS=8``, "Optimiser and design point"). ``tests/perturb.test`` holds a scale of 5.2 to two halves of 13 um times its factor in 5 fingers a side (form-halves), the form of even scales to the drawn netlist's gain within 0.1 dB (form-drawn-gain) and the layout's refusal of 5.2 (layout-refuses), and fails a point just past the current limit (current-above, current-below).
   * - U3
     - A symmetrical OTA has its input pair and three mirror pairs in its offset, so 4 um2 devices give 4.5 mV an OTA, and 7.4 um2 lowers the mirror poles so that 60 degrees needs Cint of 0.8 to 0.9 pF.
     - medium
     - The loop sizing weights each mirror pair by its gm/Id and solves offset, mirror poles and Cint together: it judges the offset first and then finds the least Cint that holds the phase margin and the loss. It gives an input pair of 4/2 um, PMOS mirrors of 3/2 um, an NMOS mirror of 0.2/8 um and Cint of 2.172 pF at tt, at 2.94 to 3.29 mV an OTA, and the hand worksheet checks these sizes.
     - The sizing is bound by the offset (0.010 mV of margin at ff_hot), the phase margin (0.468 degrees at ff_cold) and the systematic error (0.121 mV at ff_wcs), from ``make size``. offset_3sigma lies within 11.53 mV at every corner and the loop-gain bench gives at least 64.47 degrees (``signoff run``). ``tests/loops.test`` holds each constraint just past its limit, the least margin and binding constraint in either order, and the committed loop (sized-loop), and ``tests/worksheet.test`` holds the benches to the worksheet at tt.
   * - U4
     - With G as loss plus 3 sigma plus the model's error against the block, the error already holds the loss, so G comes to about 4.1 dB instead of 2.8 dB.
     - medium
     - The model carries the loops' term, and G is 3 sigma of the gain plus the model's error against the block at the worst corner or crossing.
     - ``design/dcamp.guard`` holds both terms with the run that made each (``make guard``), and ``make size`` reads it. G at one replica unit is 1.25 dB: 3 sigma of 0.417 dB over 200 samples at ss_hot, and a model error of -0.11 dB (ss_bcs), which adds nothing. Both were measured at the committed point (``make fixed-point``). ``tests/guard.test`` fails a missing figure, a figure without its run and a garbled line, and shows a made-up loss in the block moving G by the model's error only (not-twice). The model reads 0.11 to 0.19 dB below the block at the five corners (``make prediction``), and ``tests/model.test`` (block-prediction-1) holds it within 0.3 dB. After extraction the model with the wiring table reads the block 0.06 to 0.70 dB high, most at ss_hot (``make prediction``), which the term does not hold. With the block's wiring in the table the excess is 0.50 dB at the committed point and 0.57 dB at the trial's point of U1, where sigma at one replica unit rose to 0.521 dB (the trial's ``make guard`` at each point), so a guard band with the extracted term needs more passes than the trial ran.
   * - U5
     - A trim step set by a fraction of vcm across rhigh moves by 13.4 % either way at the crossings, past 10 %, and the half step reaches 1.13 mV.
     - medium
     - A nominal step of 1.75 mV, required between 1.5 and 2.0 mV at every corner and crossing.
     - Not built yet. The DAC transfer bench comes with the calibration step.
   * - U6
     - The extracted core gives 23.66 dB at ss_hot but 23.06 dB for ss transistors with bcs passives and 23.10 dB for ff transistors at 85 C and 1.08 V, which the optimiser never judges.
     - high
     - ff at 85 C in the tables, the passives' corner apart in the model, every candidate judged at the worst of the corners and the crossings, and ``make crossings`` outside CI.
     - ``make size`` judges every candidate of the stages and of the loop sizing at the five corners and the four crossings, and the worst is ss_bcs, 23.27 dB with the wiring table and the loops' term in the model. ``make crossings SIM_JOBS=8`` gives the block 25.51 dB at ss_bcs on the schematic and the extracted core 24.13 dB at ss_bcs and 24.42 dB at ff_hot, with every row met. ``tests/crossings.test`` holds the target's table and its mismatch statistics. The loss, loop-gain and start-up benches met their rows at the crossings on the schematic (``signoff sim signoff/crossings.toml``). The extracted block at the crossings was run with the hold bench only, which it meets there.
   * - U7
     - With a tanh drive, 2 of 300 mismatch samples of core_ac at ff_cold settle with every load gate at vdd and no stage current, and the loss bench uses the same servo as its reference.
     - medium
     - The case holds, and the loss bench was hit more often (12 of 300 samples fell back to the transient op). The point is no DC solution: Newton fails on the tanh's flat tails, and ngspice's fallback transient cannot move a gate behind 1 Mohm and 1 F. The servo now drives through an arctangent, the transient fallback is off in core_ac and the loss bench, and both stop on a summed servo error above 10 mV. The dc bench prints every stage's common-mode error.
     - ``tests/servo.test`` re-runs the false samples of both benches by their seeds. 300 samples of core_ac at ff_cold give no gain below 20 dB (``signoff sim signoff/dcamp.toml core_ac --schematic --corner ff_cold --samples 300``). ``make startup-mc`` settles all 40 samples of the block at ff_cold and ss_hot to their operating points ("dcamp on the schematic").

Review at the block on the schematic
------------------------------------

This review read "sunstage-sizer architecture", the built block and the draft of the bias item, and ran the block's dc deck with zero-volt sensors in every branch at the five corners and the four crossings. Figures in the last column are from the committed point, N = 4, 4, 4 at 28.19 uA/um with one replica unit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - At ss_hot the reference's NMOS copy (2/4 um) sat at 0.356 V against a Vdsat of 0.471 V, in triode, and carried 11.6 % too little. The one-diode up-mirror cost only 2.1 %.
     - high
     - The bias cell is rebuilt with cascoded, drain-matched mirrors and sized by the tool, and its hand calculation checks every device's saturation before it uses ro, with the rounding of the up-mirror's ratio. The rounding is now trimmed in the diode units' width.
     - ``make currents`` prints each branch from the hand calculation and from the devices' currents at every corner and crossing ("Bias cell", section Hand calculation). ``tests/bias_cell.test`` holds them together at ss_hot (hand-bench-1), catches a copy or rounding taken twice, left out or of the wrong sign (hand-bench-2), and reports a device out of saturation without computing its branch (hand-2, hand-3).
   * - V2
     - A low-voltage cascode on the old up-mirror needs about 0.50 V at ss_cold, where vdd - vcm is 0.383 V, and widening without matched drains moved the copy to +8 % at tt and +17 % at ff_cold.
     - high
     - The up-mirror runs near weak inversion, so its bottoms and cascodes fit in 0.38 V, and each cascode is wide enough that a diode side holds both within its Vgs at ff_hot. The cascode bias diode and the shift resistor are found by bisection so that the bottoms' and the cascodes' least margins are equal, and every device keeps 20 mV over its Vdsat at every corner and crossing.
     - ``make size`` prints the least margin of every bias device over the corners and crossings, 26 mV at the least (the reference's cascode at ff_hot). ``tests/bias_cell.test`` holds the committed cell to its limits (cell-margins-1) and the sizing's verdict just past each limit in both orders (verdict-1, verdict-2).
   * - V3
     - The loops held the stage outputs 3.4 to 6 mV above vcm, so stages 2 and 3 drew up to 7.4 % more than the replica, and the block's total hid that behind errors of the other sign; the sizes' total left out the PMOS diode's branch and the OTA feed.
     - high
     - The loop sizing holds the loops' systematic common-mode error to 2 mV at every corner and crossing, from a model checked against the dc bench, rather than biasing the replica with the same error ("Bias cell", section Stage currents, gives the reason). ``::sizer::bias::supply_ma`` counts every branch of the bias cell.
     - The dc bench gives -0.86 to 1.86 mV of common-mode error over the nine points (``signoff sim signoff/crossings.toml``), and ``make currents`` holds every stage within 2 % of N times the replica (1.94 % at ff_cold). ``tests/loops.test`` holds the error model to the dc bench (bench-cm) and fails an error just past 2 mV on either side of vcm. ``tests/bias_cell.test`` (supply-1) checks the sizes' total against a hand calculation.
   * - V4
     - The loop sizing held the bias cell as a constant, wrote it into the sizes and ran its tail on it, so a new bias cell would be overwritten and the phase margin judged on the old tails.
     - high
     - ``sizer/bias.tcl`` owns the sizes' bias section, ``make size`` sizes the cell before the loops, and the loop sizing reads the bias from the sizes. The loops were sized again on the new cell, with the OTA's drain-charge zeros added to the phase model after a second simulation of one loop found them.
     - The rebuilt sizes (``signoff run``, rebuilt 5 of 5). The loop-gain bench gives 64.47 degrees at ff_cold, against 64.5 in the tool, and at least that at every corner and crossing. ``tests/loops.test`` holds the tool within 1 degree of the bench at ff_cold and ss_hot (bench-margin-ff_cold, bench-margin-ss_hot).
   * - V5
     - The stop rule of the design point's passes, the done-when and the replica rule did not agree, and the four counts' 40-sample sigmas were noise, so the replica count flipped between passes.
     - medium
     - One definition of the same point (equal scales and replica units, density within 1 %), a new count that wins only by more than two standard errors, 200 samples a count, and a fixed-point driver that fails on a cycle or six passes.
     - ``make fixed-point SIM_JOBS=8`` stopped after two passes (28.38, 28.09, 28.19 uA/um with one replica unit), and one more pass from the committed point gave the same point. ``tests/guard.test`` holds the committed guard file's point to the sizes (guard-point-committed), the replica rule with a count that wins by less and by more than two standard errors in both orders, and a converging, a cycling and a six-pass sequence.

At the extracted block
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - Extracted, the loops cycled at 2.7 to 4.9 MHz, as each Cint held its load gate against vdd 13 mV above the loads' sources.
     - high
     - Each stage's loops take vdd from its load ring.
     - Rows hold_cm and hold_diff.

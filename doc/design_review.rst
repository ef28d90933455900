Design review
=============

These tables record the findings of the design review of "sunstage-sizer architecture", taken before any design work, the cases of a second review raised later against the architecture and the specification, the findings of a third review taken before the optimiser, and those of a review taken before the block. Each row gives the failing case, the fix, and the test or run that covers it. Where the covering test does not exist yet, the row names the step of the architecture's "Order of work" that builds it. The steps are called after that section: device tables, redraw, gain model, optimiser, loops (the sized dcamp with its loops and replica), benches, layout, views, calibration (latch, trim DAC and FSM) and crossings. Figures quoted from our own runs name the command that made them.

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
     - Symmetrical current-mirror OTA with an output range to about 0.15 V from either rail. The optimiser keeps every load gate inside that range. With the ideal servo the core's load gates sit at 0.33 V (ss_hot) to 0.69 V (ff_cold) at the design point, from ``signoff sim signoff/dcamp.toml core_ac --schematic --corner CORNER``, and ``make size`` prints their least margin to that range (0.138 V).
     - The dc bench on the block's schematic (``benches/dc.sp``, ``signoff run``) prints the lowest and highest load gate and every stage's common-mode error. The loops' OTAs hold the gates at 0.34 V (ss_hot) to 0.69 V (ff_cold) with cm_error at most 2.71 mV at the five corners ("dcamp on the schematic"). The range constraint test of the tool's loop sizing and the crossing runs come with the loop-sizing step.
   * - R2
     - A tail source at vcm of 0.70 V has no headroom (source at 0.05 to 0.13 V), so a stage loses about 2 dB.
     - high
     - Pseudo-differential stages without a tail, biased through a replica of the unit device. ``dcamp_core`` is built so, and its current is a ratio of the replica current at every corner.
     - ``core_ac`` prints idd_ma at all five corners in ``signoff run`` (3.042 to 3.048 mA on the schematic at the design point), and the block's dc bench gives 3.090 to 3.397 mA with its replica, up-mirror and loops. The per-stage current check at the ss, -40 C, 1.08 V crossing comes with the crossings step.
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
     - Budget 3.3 mV sigma per OTA and a mean below 3 mV, with devices of about 4 um2.
     - offset_3sigma on the block's schematic at every corner over 40 samples, at most 16.17 mV (ss_hot) against 20 mV (``signoff run``). The fixed sizes give about 3.6 mV an OTA, above the 3.3 mV budget ("Control loop worksheet"), which the tool's loop sizing must close.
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
     - Cint sized from gm_ota at ss_hot, OTA gain of at least 40 dB, gain_10k at ss_hot a constraint of the loop sizing.
     - gain_10k on the block's schematic, at most -37.99 dB (ss_hot), and the loop-gain bench at every corner (``signoff run``). The OTA's DC gain at the fixed sizes is 41.2 dB at ss_hot ("Control loop worksheet"). gain_10k as a constraint of the tool's loop sizing comes with the loop-sizing step.
   * - R9
     - Two planted faults (last pair halved, Cint open) may survive the rows named for them.
     - medium
     - Each fault is run through the model first, the open capacitor gets an lvs entry too, and a survival is listed as a miss. The guard band is never lowered.
     - The shorted output pair is planted on the core's layout (``[[fault]] short_outputs``, caught by lvs). The other entries come with the parts they test and stay in ``signoff/pending`` until then.
   * - R10
     - Stage gains at 1.9 GHz are small, so neutralisation gains little, and stage 3's neutraliser only loads the 400 fF node.
     - high
     - Neutralisation stage by stage, stage 3 without. With MIM neutralisers, which have no junction, stages 1 and 2 gain 2.8 dB at tt and 2.9 dB at ss_hot in the worksheet, and a stage 3 MIM would add only 0.1 to 0.2 dB (``tclsh doc/first_order.tcl``). The core gives 28.13 dB at ss 125 C on the schematic and 25.46 dB after extraction (``signoff sim signoff/dcamp.toml core_ac --corner ss_hot --at temp=125``, with and without ``--schematic``).
     - ``core_ac`` at every corner in ``signoff run``. The feasibility estimate (``make estimate``) gives 25.58 dB for slow transistors at 125 C and 4.9 mA, and a density limit of 44.7 uA/um for the loads at 1.08 V, set at ss and 125 C rather than at the slow, cold crossing. Its best design at 4.9 mA and 10 fF neutralises stage 3 too, with a plain capacitor, while its best designs at 3.0 and 4.0 mA do not. gain_1g9 and gain_1g9_125c on the block's schematic give 25.37 dB at ss_hot and 23.95 dB at ss and 125 C (``signoff run``); after extraction they come with the layout step.
   * - R11
     - A full-finger replica costs 75 to 150 uA, and a narrow one sets the stages 1.3 to 1.5 times too high.
     - medium
     - The replica is one unit of the stage (5 um at 28 uA/um, 140 uA), fed from ibias by an up-mirror, and counted in the bias current.
     - The block's bias cell ``dcamp_ref`` holds one replica unit fed by a 3 to 19 PMOS up-mirror from ibias, and the sizes loader refuses any other ratio (``tests/block_netlist.test``). supply_current on the block's schematic is 3.090 to 3.397 mA, and supply_current_mc at most 4.161 mA (``signoff run``).
   * - R12
     - A 5 nA trim step has no workable reference.
     - medium
     - The DAC's requirements are stated, with two candidates to choose from on their figures.
     - Not built yet. The DAC transfer bench comes with the calibration step.
   * - R13
     - The OTA's own mirror is the loop's second pole, leaving about 45 degrees at ff_cold.
     - medium
     - The loop sizing includes the mirror poles and requires 60 degrees at every corner.
     - The loop-gain bench (``benches/loopgain.sp``, Middlebrook's double injection on ``dcamp_probe``) gives at least 61.6 degrees at every corner for all six loops, ff_cold the least, and the row loop_phase_margin holds 60 degrees (``signoff run``). ``tests/worksheet.test`` holds the bench to the hand worksheet at tt. The mirror poles in the tool's own loop sizing come with the loop-sizing step.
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
     - ``make spread`` computes the sigma from every source at ff_cold, and ``make size`` designs within the cap it leaves: 3.876 mA with 3.75 sigma at the design point ("Optimiser and design point"). ``make spread-check`` holds the computed sigma to 40 samples of a dc bench with the up-mirror (ratio 0.933). supply_current_mc on the block's schematic is at most 4.161 mA (ff_cold, ``signoff run``), and stays open in ``signoff/pending`` until the block is extracted.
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
     - ``benches/startup.sp`` judges both outputs against the operating point of the same deck, runs 150 us, and reads a run that ends more than 5 mV away as the whole run. startup on the block's schematic is at most 64.4 us (ss_hot, ``signoff run``), and ``make startup-mc`` settles every one of 40 samples at ff_cold and ss_hot (at most 77.3 us).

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
     - ``make spread`` (``sizer/spread.tcl``) takes the replica, the up-mirror, every stage and the loops' offsets at the corner of the largest gm/Id, adds the stated allowances and 0.75 sigma, and gives the cap (4.000 mA at the design's scales). ``make spread-check`` compares it with 40 samples of ``benches/spread_dc.sp``, and ``tests/spread.test`` holds each term to a hand calculation. supply_current_mc on the block's schematic is at most 4.161 mA (``signoff run``).
   * - T2
     - ``core_ac`` feeds a fixed 140 uA into a fixed 5 um replica, so a core sized at another density runs at the wrong current in the reference bench.
     - high
     - The netlist writer writes the bias of the sizes as a cell of its own (``netlist/dcamp_bias.spice``: the replica as whole input units and its feed at the design density), supplied to the benches through the configuration's spice include, and ``core_ac`` instantiates it. The cell is a bench cell, so its ideal feed never enters a signed-off block.
     - ``tests/bias.test`` holds core_ac's idd_ma at tt to the model's stage current within 2 % (3.045 against 3.047 mA at the design point), and a [[rebuilt]] entry holds the committed cell to the sizes.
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
     - The tables hold neither ss at -40 C nor |Vds| below 0.4 V, so they cannot judge where the load leaves saturation at the slow, cold, low-supply crossing.
     - medium
     - The tables hold ss at -40 C and |Vds| from 0.25 to 0.85 V. In them the load's bound is 44.7 uA/um, set by ss at 125 C and 1.08 V, and the cold crossing keeps 12 mV of margin there (``make estimate``).
     - ``make tables`` in CI holds ss at -40 C and |Vds| down to 0.25 V, and ``tests/estimate.test`` (bound-just-past) refuses a density just past the bound. The gain model reports the load's saturation margin at every corner. The search's own constraint test comes with the optimiser step.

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
     - Rs of about 50 kohm and Cint of about 0.9 pF, the gate-hold term in the model's loops' term, and a schematic loss of at most 0.9 dB in the loop sizing. The fixed sizes use Rs of 0.5 by 17 um (55 kohm at tt) and Cint of 1.18 pF, which the phase margin needed ("Control loop worksheet").
     - The loss bench at every corner: 0.43 to 0.54 dB on the schematic (``signoff sim signoff/dcamp.toml loss --schematic``, held by ``tests/loss.test``). The model's loops' term and the loss constraint come with the loop-sizing step, and loop_loss after extraction with the layout step.
   * - U2
     - Writing a fractional scale as whole units plus a narrow device biases a perturbation point by 0.16 to 0.70 dB, more than the 0.5 dB the proof resolves.
     - high
     - Every point of the grid, the design included, in one simulation-only form of two halves a side, with each point's current held within 0.5 % of the budget.
     - Not built yet. The perturbation at exact scales comes with the loop-sizing step.
   * - U3
     - A symmetrical OTA has its input pair and three mirror pairs in its offset, so 4 um2 devices give 4.5 mV an OTA, and 7.4 um2 lowers the mirror poles so that 60 degrees needs Cint of 0.8 to 0.9 pF.
     - medium
     - The loop sizing weights each mirror pair by its gm/Id and solves offset, mirror pole and Cint together, and the hand worksheet uses the corrected sizes. In scratch simulation the 7.4 um2 NMOS mirror gave too little OTA gain or too slow a pole, so the fixed point takes a 0.2/8 um NMOS mirror and 1.18 pF, at about 3.6 mV an OTA.
     - offset_3sigma at every corner (at most 16.17 mV on the schematic), the loop-gain bench (at least 61.6 degrees) and ``tests/worksheet.test``, from ``signoff run``. The loop sizing's tests come with the loop-sizing step.
   * - U4
     - With G as loss plus 3 sigma plus the model's error against the block, the error already holds the loss, so G comes to about 4.1 dB instead of 2.8 dB.
     - medium
     - The model carries the loops' term, and G is 3 sigma of the gain plus the model's error against the block at the worst corner or crossing.
     - Not built yet. The guard-band file comes with the loop-sizing step.
   * - U5
     - A trim step set by a fraction of vcm across rhigh moves by 13.4 % either way at the crossings, past 10 %, and the half step reaches 1.13 mV.
     - medium
     - A nominal step of 1.75 mV, required between 1.5 and 2.0 mV at every corner and crossing.
     - Not built yet. The DAC transfer bench comes with the calibration step.
   * - U6
     - The extracted core gives 23.66 dB at ss_hot but 23.06 dB for ss transistors with bcs passives and 23.10 dB for ff transistors at 85 C and 1.08 V, which the optimiser never judges.
     - high
     - ff at 85 C in the tables, the passives' corner apart in the model, every candidate judged at the worst of the corners and the crossings, and ``make crossings`` outside CI.
     - Not built yet. It comes with the crossings item of the loop-sizing step.
   * - U7
     - With a tanh drive, 2 of 300 mismatch samples of core_ac at ff_cold settle with every load gate at vdd and no stage current, and the loss bench uses the same servo as its reference.
     - medium
     - The case holds, and the loss bench was hit more often (12 of 300 samples fell back to the transient op). The point is no DC solution: Newton fails on the tanh's flat tails, and ngspice's fallback transient cannot move a gate behind 1 Mohm and 1 F. The servo now drives through an arctangent, the transient fallback is off in core_ac and the loss bench, and both stop on a summed servo error above 10 mV. The dc bench prints every stage's common-mode error.
     - ``tests/servo.test`` re-runs the false samples of both benches by their seeds. 300 samples of core_ac at ff_cold give no gain below 20 dB (``signoff sim signoff/dcamp.toml core_ac --schematic --corner ff_cold --samples 300``). ``make startup-mc`` settles all 40 samples of the block at ff_cold and ss_hot to their operating points ("dcamp on the schematic").

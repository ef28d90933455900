Device tables and gain feasibility
==================================

The sizing tool reads nothing about the transistors but these tables. Each table holds one device at one process corner and temperature, swept in gate voltage at fixed drain voltages, lengths and finger counts, with every small-signal figure per um of width. ``make tables`` writes them to ``build/tables/DEVICE_CORNER.csv`` with ``sizer/tables.tcl``, one ngspice run a device and corner, as many at once as the machine has cores.

Sweep
-----

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - Device
     - sg13_lv_nmos, sg13_lv_pmos
   * - Corner (cornerMOSlv section, temperature)
     - tt_27, ss_85, ss_125, ss_m40, ff_m40, sf_27, fs_27
   * - \|Vgs\|
     - 0.20 to 1.00 V in steps of 20 mV
   * - \|Vds\|
     - 0.25, 0.40, 0.55, 0.70, 0.85 V
   * - L
     - 0.13, 0.18, 0.25, 0.35, 0.5, 1.0 um
   * - Unit width and fingers
     - 5 um with ng = 1, 2 and 4, and a wide twin of 20 um with 4, 8 and 16 fingers
   * - Vsb
     - 0

The \|Vds\| axis reaches past the 0.4 to 0.7 V first planned at both ends. At ff_cold the PMOS load sits at about 0.72 V (1.32 V less a vcm near 0.60 V), and at 1.08 V a dense stage pushes it below 0.4 V, where the saturation bound of the estimate below is decided. The slow, cold corner (ss_m40) is swept for the same bound, at the crossing of slow transistors, -40 C and 1.08 V.

The wide twins have the fingers of their 5 um units, four times over. They go to ``DEVICE_CORNER_w20.csv`` and serve to split a capacitance into its part per um and its part per instance (section Device form below).

For the NMOS, each run also sweeps the neutraliser: a device with gate, drain and source at one voltage from 0.25 to 0.85 V over the bulk, at every length and finger count and both widths. Its table (``sg13_lv_nmos_CORNER_neutral.csv``) holds per um the capacitance from the gate to drain and source, from the gate to the bulk, and from drain and source to the bulk.

The PMOS is swept with source and bulk at 0 V and gate and drain negative, and its table holds magnitudes. Each deck holds every length, finger count and drain voltage as its own instance, so one run covers a device and corner. The figures at each point are taken as follows:

- Id from the drain source at the operating point.
- Vth and Vdsat from the model's own operating-point values (``vth`` and ``vdss`` of the PSP instance), and Vov = \|Vgs\| - \|Vth\|.
- gm and Cdg from the drain current with the gate driven at 1.9 GHz, and Cgg from the gate current of the same run.
- gds and Cdd from the drain current with the drain driven at 1.9 GHz, and Cgd from the gate current of the same run.

The model's operating-point capacitances are intrinsic only and are not used.

.. list-table:: Columns of a table
   :header-rows: 1

   * - Column
     - Unit
     - Meaning
   * - ``l_um``, ``ng``
     - um, count
     - length and fingers of the 5 um unit
   * - ``abs_vds_V``, ``abs_vgs_V``
     - V
     - bias
   * - ``abs_vth_V``, ``vov_V``, ``vdsat_V``
     - V
     - threshold, overdrive and saturation voltage
   * - ``id_uA_per_um``
     - uA/um
     - drain current
   * - ``gm_uS_per_um``, ``gds_uS_per_um``
     - uS/um
     - real parts of the drain admittances at 1.9 GHz
   * - ``cgg_fF_per_um``, ``cgd_fF_per_um``, ``cdg_fF_per_um``, ``cdd_fF_per_um``
     - fF/um
     - imaginary parts of the gate and drain admittances at 1.9 GHz

A run whose log holds an error, lacks a line or holds a non-number writes no table, and the table of an earlier run is removed first. On this machine (8 cores) ``make tables`` takes about 50 s for the 14 runs in CI (``.ci/run``, tables step).

Reader
------

``::sizer::tables::value`` interpolates a figure linearly in Vov within each (ng, L, \|Vds\|) group and then linearly in L and \|Vds\|. ng must be one of the tabulated counts. A point outside the grid on any axis fails with the axis, the value and the table's range, and nothing is extrapolated. ``::sizer::tables::solve_vov`` finds the overdrive at which a rising figure, such as the current density, reaches a target. ``tests/tables.test`` holds the reader's cases: each axis just outside and just inside, interpolation on a rising and a falling figure along every axis, and garbled tables in ``tests/cases/``.

Check by a second simulation
----------------------------

``tests/table_check.test`` runs ``benches/table_check.sp``, a single transistor of each kind at 20 um in 16 fingers, at every corner. Its gate voltage is the table's at Vov = 0.15 V, L = 0.13 um, \|Vds\| = 0.55 V, and its figures per um are held against the 4-finger entry, which has the same finger width of 1.25 um.

.. list-table:: Table against the 20 um device, all seven corners (``make test``)
   :header-rows: 1

   * - Figure
     - NMOS
     - PMOS
     - Tolerance
   * - Id, gm
     - +0.0 to +0.4 %
     - +0.0 to +0.3 %
     - 2 %
   * - Cgg
     - +5.6 to +6.3 %
     - +3.0 to +3.4 %
     - 12 %
   * - Cgd
     - +8.3 to +9.1 %
     - +4.8 to +5.3 %
     - 12 %
   * - Cdg
     - +6.4 to +7.2 %
     - +3.5 to +3.9 %
     - 12 %
   * - Cdd
     - +6.0 to +6.1 %
     - +3.4 %
     - 12 %

The test also shows that a doubled figure, and Cgd, Cdg, Cdd and Cgg taken from the wrong terminal, would each fall outside the tolerance at this point.

The capacitances of the 5 um table entry are higher per um than those of the 20 um device because the kit's model gives every instance a fixed share, whatever its width. The test prints that share from the two widths: 0.50 fF of Cgg and 0.25 fF each of Cgd, Cdg and Cdd per NMOS instance, and half of that per PMOS instance, at every corner (``tclsh tests/table_check.test``). This matches the outer fringe that the kit's parameter file sets per instance (``cfrw`` of 2e-16/ng for the NMOS and 1e-16/ng for the PMOS). Before layout (``pre_layout=1``, the default) the model also lengthens the overlap, while the extracted netlist gives every finger as its own device with ``pre_layout=0`` and the drawn diffusion.

Device form
-----------

The same chain therefore has a different gain in each device form. ``make forms`` (``benches/table_chain.tcl``) runs the first slice's chain (N = 4, 4, 8 at 28 uA/um, stages 1 and 2 neutralised by a 2.547 fF capacitor a unit, no wiring) with an ideal servo in three forms:

- unit: every 5 um unit its own instance in 2 fingers, as the tables;
- halves: each side of a stage as two instances, as the netlist writer;
- fingers: every 2.5 um finger its own device with the extracted diffusion and ``pre_layout=0``, as the extracted netlist.

.. list-table:: Gain at 1.9 GHz in dB (``make forms``)
   :header-rows: 1

   * - Corner
     - unit
     - halves
     - fingers
   * - tt
     - 29.55
     - 31.24
     - 31.13
   * - ss_hot
     - 27.49
     - 29.11
     - 28.84
   * - ff_cold
     - 30.80
     - 32.48
     - 32.59
   * - sf
     - 29.85
     - 31.57
     - 31.39
   * - fs
     - 29.49
     - 31.15
     - 31.10
   * - ss, 125 C
     - 26.22
     - 27.82
     - 27.55

A model built on the 5 um entries alone reads 1.3 to 1.8 dB below the drawn devices of the same chain. This also accounts for most of the error of the first-order worksheet of "dcamp_core, first slice". The part per instance grows with the finger width, not with the finger count: an instance with fingers of 2.5 um carries 1.0 fF of Cgg whatever its width. ``::sizer::tables::instance_parts`` therefore takes the part per um and the part per instance of every figure from a 5 um entry and its wide twin, and the gain model counts the latter once for each instance that the netlist writer draws ("Gain model").

Gain feasibility
----------------

``sizer/estimate.tcl`` evaluates the plain gain model from the tables. Every stage is N copies of the 5 um, 2-finger unit at L = 0.13 um, and the PMOS load is the same unit. The replica holds all stages at one current density, so at each corner the NMOS sits at Vgs = Vds = vcm, solved from the table, and the load at \|Vds\| = vdd - vcm. The half circuit (500 ohm source, three stages, 400 fF load) is solved exactly at 1.9 GHz, which counts the following on every node:

- Cgd in both Miller directions, with Cgd and Cdg each where it applies;
- both drain junctions of the NMOS with shared drains, and the PMOS drain (the 2-finger Cdd of the tables);
- the neutraliser, a fixed capacitor of the unit's Cgd at tt (as a MIM capacitor would be) from each input to the opposite output, with its load on both nodes;
- wiring of 10 fF a node to ground, on the input and on each output.

The coarse grid takes Vov at tt from 0.075 to 0.25 V in steps of 25 mV, which fixes the density, N2 and N3 on a grid from 1 to 24, and no neutraliser, stage 1, stage 2, stages 1 and 2, or all three neutralised. N1 takes the rest of the budget, which is the stages' own current (the replica, loops and bias come on top). A density is refused where the PMOS load leaves saturation (\|Vds\| below the model's Vdsat) at 1.08 V at any table corner, or where a load gate leaves the loop amplifier's output range (0.15 V from either rail) at any corner of the estimate. The densest point that passes is 44.7 uA/um, bounded by ss at 125 C and 1.08 V, with ss at 85 C within 2 mV of its own bound. ``make estimate`` prints the load at that density at every table corner. At the slow, cold crossing vcm is highest (0.754 V), but the load needs less overdrive in the cold, so its Vdsat (0.314 V) stays below its \|Vds\| (0.326 V). The bound takes the model's Vdsat with no margin, and the loss of output resistance near it is carried by gds in the tables.

``tests/estimate.test`` holds the estimate to an ngspice run of the same chain in the unit form (``benches/table_chain.tcl``), within 0.3 dB at every corner. At N = 4, 4, 8, 28 uA/um and 10 fF a node, the estimate reads 0.08 dB (tt) to 0.18 dB (ss at 125 C) below ngspice (``tclsh tests/estimate.test``).

.. list-table:: Best gain at the worst specification corner, ss_hot in every case (``make estimate``)
   :header-rows: 1

   * - Budget (stages)
     - Wiring a node
     - ss_hot
     - tt
     - ss, 125 C
     - Design (N1, N2, N3, density, neutralised stages)
   * - 3.0 mA
     - 10 fF
     - 23.09 dB
     - 26.03 dB
     - 21.67 dB
     - 2.6, 2, 4, 34.9 uA/um, 1 and 2
   * - 4.0 mA
     - 10 fF
     - 25.52 dB
     - 28.52 dB
     - 24.12 dB
     - 3.5, 3, 5, 34.9 uA/um, 1 and 2
   * - 4.9 mA
     - 10 fF
     - 27.05 dB
     - 29.98 dB
     - 25.58 dB
     - 4.0, 4, 6, 34.9 uA/um, all three
   * - 3.0 mA
     - 20 fF
     - 20.98 dB
     - 23.14 dB
     - 19.56 dB
     - 3.9, 3, 4, 27.6 uA/um, 1 and 2
   * - 4.0 mA
     - 20 fF
     - 23.83 dB
     - 26.68 dB
     - 22.40 dB
     - 3.5, 3, 5, 34.9 uA/um, 1 and 2
   * - 4.9 mA
     - 20 fF
     - 25.55 dB
     - 28.42 dB
     - 24.14 dB
     - 4.0, 4, 6, 34.9 uA/um, 1 and 2

``build/estimate.txt`` holds the full output, with the best gain at each corner on its own. The answer to finding R3 of the design review, on the tables as they stand:

- 22 dB at ss_hot is reachable within 4.9 mA for the stages, with 5.05 dB of margin at 10 fF of wiring a node and 3.55 dB at 20 fF, which is about what the first slice carries after extraction.
- At 3.0 mA the margin is 1.09 dB at 10 fF, and at 20 fF the gain is 1.02 dB short.
- Slow transistors at 125 C reach 25.58 dB at 4.9 mA and 10 fF, so the stretch row gain_1g9_125c is reachable in this model too.
- The best designs run at 35 to 43 uA/um, well above the 28 uA/um of the first slice, with fewer and smaller stages.

These figures leave out the loops' load on each node (the sense resistors and the OTA inputs) and the plate and via parasitics of a MIM neutraliser. The unit form of the tables reads 1.3 to 1.8 dB low against the drawn devices, as shown above. The extracted first drawing of the core, with NMOS neutralisers and about 19 fF of wiring a node in the half circuit, gave 23.17 dB at ss_hot and 4.48 mA in the stages. Redrawn with MIM neutralisers and about 13 fF a node, it gives 26.82 dB ("dcamp_core, first slice", section Gain after extraction).

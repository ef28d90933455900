dcamp_core, first slice
=======================

``dcamp_core`` is the three gain stages of ``dcamp`` without their control loops. Each stage is pseudo-differential: one sg13_lv_nmos per side with its source on vss, one sg13_lv_pmos load per side whose gate is a pin of the core, and, on stages 1 and 2, a cross-coupled neutraliser per side. There is no tail source. The stage current is set by the input common mode, which the block will take from a replica of the unit input device, and every loop holds its stage's outputs at that level. The loops, the replica and the bias come in later steps, so this note covers the stages and their first hand-sized point.

Sizes
-----

The stages are scaled copies of a unit. The sizes live in ``design/dcamp.sizes``, and the netlist writer and the layout script both read them.

.. list-table:: Unit devices (one side)
   :header-rows: 1

   * - Role
     - Device
     - W (um)
     - L (um)
     - Fingers
   * - input
     - sg13_lv_nmos
     - 5.0
     - 0.13
     - 2
   * - load
     - sg13_lv_pmos
     - 5.0
     - 0.13
     - 2
   * - neutraliser
     - sg13_lv_nmos, drain and source on the output, gate on the opposite input
     - 2.1
     - 0.13
     - 1

.. list-table:: Stages
   :header-rows: 1

   * - Stage
     - Scale N
     - Input W a side (um)
     - Neutraliser
     - Current (mA, both sides)
   * - 1
     - 4
     - 20
     - yes
     - 1.12
   * - 2
     - 4
     - 20
     - yes
     - 1.12
   * - 3
     - 8
     - 40
     - no
     - 2.24

The design density is 28 uA/um, so the replica unit carries 140 uA and the stages 4.48 mA. Together with the replica that leaves about 0.38 mA of the 5.0 mA limit for the OTAs, ibias and the trim DAC, before mismatch (see case S1 of the design review). The density lies below the 44.7 uA/um at which a load leaves saturation at 1.08 V, which is reached first by slow transistors at 125 C (``make estimate``, "Device tables and gain feasibility"). Each side of a device is drawn as two halves of a common-centroid row, so the finger count a side must be even. Every row has a one-finger dummy at each end, with all its terminals on its own rail.

The neutraliser is an NMOS whose drain and source are both tied to the stage output and whose gate sits on the opposite input. Its width is chosen so that its gate capacitance matches the input device's Cgd. At tt the unit neutraliser gives 2.54 fF against a Cgd of 2.55 fF, and the ratio stays within 1 % at ss_hot and ff_cold, because both are overlap and fringe capacitances.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - input
     - stage 1 gates, common mode at vcm
   * - outp, outn
     - output
     - stage 3 drains, 400 fF each in the benches
   * - pg1p, pg1n, pg2p, pg2n, pg3p, pg3n
     - input
     - load gates; pgIp loads the output node p of stage I
   * - vdd, vss
     - supply
     - 1.2 V

Each input device drives the output of the opposite side, so the differential output has the sign of the differential input.

First-order gain
----------------

Unit figures come from AC admittances at 1.9 GHz, because the model's operating-point capacitances are intrinsic only. Each device is biased as in the chain: gate and drain of the input device at vcm, the load's gate at the voltage that carries the unit current. Note that the gate current from a drain drive (Cgd) and the drain current from a gate drive (Cdg) differ by a third in saturation, and the model uses each where it belongs. The figures below are per 5 um unit, from ``make unit`` (deck ``benches/unit_ac.sp``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - vcm (V)
     - 0.623
     - 0.652
     - 0.600
   * - gm (mS)
     - 1.291
     - 1.200
     - 1.382
   * - gds input, load (uS)
     - 69, 64
     - 67, 74
     - 67, 66
   * - Cgg (fF)
     - 7.13
     - 6.86
     - 7.53
   * - Cgd, Cdg (fF)
     - 2.55, 3.38
     - 2.46, 3.25
     - 2.66, 3.58
   * - Cdd input, load (fF)
     - 3.53, 3.03
     - 3.51, 3.17
     - 3.56, 2.93
   * - neutraliser C to gate, Cdd (fF)
     - 2.54, 3.93
     - 2.47, 3.98
     - 2.63, 3.89

The model is the plain gain model of "sunstage-sizer architecture" (section Gain model). Stage i has the gain A_i = -N_i (gm - jw Cdg) / Y_i, where Y_i holds N_i (gds and Cdd of input and load), the neutraliser's own load with its Miller part Cn / A_i, and the next stage's input admittance jw N (Cgg - Cgd A + Cn (1 + A)). The last node carries 400 fF. The gains are complex and set each other's Miller terms, so they are found by fixed-point iteration from -1. ``tclsh doc/first_order.tcl`` prints the calculation. No wiring capacitance is included.

.. list-table:: Gain at 1.9 GHz, first-order model against ngspice on the schematic
   :header-rows: 1

   * - Corner
     - Input (dB)
     - Stage 1
     - Stage 2
     - Stage 3
     - Total, model
     - Total, ngspice
   * - tt
     - -0.23 / -0.35
     - 13.43 / 13.78
     - 10.20 / 10.98
     - 5.47 / 5.57
     - 28.87
     - 29.97
   * - ss_hot
     - -0.20 / -0.31
     - 12.75 / 12.92
     - 9.73 / 10.32
     - 4.80 / 4.86
     - 27.07
     - 27.79
   * - ff_cold
     - -0.27 / -0.41
     - 13.89 / 14.29
     - 10.46 / 11.30
     - 6.07 / 6.20
     - 30.15
     - 31.38

Each stage cell gives model / ngspice. The ngspice figures are from ``signoff sim signoff/dcamp.toml core_ac --schematic --corner CORNER``. The model stays within 1.2 dB, low by about 0.4 dB a stage, which is the size of the second-order terms it leaves out.

The same worksheet decides the neutralisation. At tt the chain gives 26.85 dB without neutralisers, 27.50 dB with one on stage 1 only, 28.87 dB on stages 1 and 2, and 28.71 dB on all three, so stage 3 goes without. At ss_hot the figures are 25.41, 25.91, 27.07 and 26.83 dB.

Gain over the corners
---------------------

The bench ``benches/core_ac.sp`` drives the core from 500 ohm per side into 400 fF per side. The load gates are held by an ideal servo that exists in the bench only: a voltage-controlled source of gain 1000 per output, through 1 Mohm into 1 F, so that each stage output sits at vcm at DC and each gate is still at every frequency of interest. vcm comes from a unit input device fed 140 uA. The bench prints the gain at 1.9 GHz, the core's supply current, the integrated output noise and the gain of each stage.

.. list-table:: core_ac on the schematic
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Core current (mA)
     - vcm (V)
     - Load gate (V)
   * - tt
     - 29.97
     - 4.497
     - 0.623
     - 0.500
   * - ss_hot
     - 27.79
     - 4.490
     - 0.652
     - 0.311
   * - ff_cold
     - 31.38
     - 4.504
     - 0.600
     - 0.679
   * - sf
     - 30.21
     - 4.498
     - 0.650
     - 0.534
   * - fs
     - 29.96
     - 4.496
     - 0.596
     - 0.464

At ss with 125 C the schematic gives 26.51 dB (``--corner ss_hot --at temp=125``). Two crossings were run once on the schematic as well. Slow transistors at -40 C and 1.08 V give 30.49 dB with the load gates at 0.273 V (``--corner ss_hot --at temp=-40``), and fast transistors at 85 C and 1.08 V give 27.96 dB (``--corner ff_cold --at temp=85 --at vdd=1.08``). The core has no passives, so the passive crossings do not apply to it.

These figures leave out wiring and the loops' load on every node.

Layout
------

``layout/dcamp_core.tcl`` draws the core in Magic from the same sizes file, with the kit's device generator. The stages stand left to right in signal order. Each stage is a column of three ringed rows: the input devices at the bottom, the neutralisers above them (stages 1 and 2), and the loads at the top in one n-well. Every row is common-centroid per side (dummy, P, N, N, P, dummy). The input and load rows are one diffusion with sources at both ends of each half, and their drains are shared between fingers. A neutraliser has both ends on its output, so its segments are separate islands. The input and neutraliser rows sit in p+ rings on vss, the load rows in n+ rings on vdd. Each drain reaches its own metal3 bus, and the buses run to metal4 trunks in 2 um channels between the stages, which carry the stage outputs and inputs. The load gates leave on metal3 at the top edge. The output buses of a side are kept apart wider than the minimum spacing to hold down the coupling between the two outputs of a stage, which is 4.1 fF at stage 1 in the extracted netlist (``signoff extract signoff/dcamp.toml dcamp_core``).

``signoff run signoff/dcamp.toml`` gives zero DRC errors, an LVS match of 48 devices and 12 ports, and an area of 712 um2 (47.2 um by 15.1 um), with 116 fF of wiring capacitance in all. Nothing checks the guard rings yet, and LVS drops shorted dummies and merges parallel fingers, so a missing dummy or a broken ABBA order would still pass.

Gain after extraction
---------------------

.. list-table:: core_ac on the extracted netlist, against the schematic
   :header-rows: 1

   * - Corner
     - Extracted (dB)
     - Schematic (dB)
     - Stage 1, 2, 3 extracted (dB)
   * - tt
     - 25.43
     - 29.97
     - 11.49, 9.29, 5.20
   * - ss_hot
     - 23.17
     - 27.79
     - 10.63, 8.55, 4.49
   * - ff_cold
     - 27.15
     - 31.38
     - 12.13, 9.79, 5.83
   * - sf
     - 25.56
     - 30.21
     - 11.52, 9.35, 5.23
   * - fs
     - 25.53
     - 29.96
     - 11.53, 9.31, 5.25

The extracted figures are from ``signoff sim signoff/dcamp.toml core_ac --corner CORNER`` and agree with the core_gain_1g9 row of ``signoff run``. Extraction costs 4.5 dB at tt, nearly all of it in stages 1 and 2. We split the loss at tt by editing copies of the extracted netlist and rerunning the bench with ngspice:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Gain at tt (dB)
   * - schematic
     - 29.97
   * - extracted devices only, each neutraliser's source area set to one edge diffusion (0.714 um2, 4.88 um), no wiring capacitance
     - 29.62
   * - as before, with the wiring capacitance
     - 26.54
   * - as extracted
     - 25.43

The wiring costs 3.1 dB. Each internal node carries 11 fF to the rails and 4 fF to its twin, about 19 fF in the differential half circuit, so the 10 fF a node that the gain model assumes is too low for this floorplan.

Note that the last 1.1 dB comes from how Magic reports the neutralisers. A device whose source and drain are one net is written with the diffusion area of the whole net as its source area (10.2 to 11.0 um2 and 84 to 88 um of perimeter on n1p, n1n, n2p and n2n), while the other devices on that net keep their own drain areas. The junction of those nodes is therefore counted a second time. The sign-off netlist is Magic's, so every extracted figure of this block carries that pessimism until the neutraliser is drawn or extracted otherwise.

The loss row will compare the finished block against this bench.

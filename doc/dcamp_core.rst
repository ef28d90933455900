dcamp_core, first slice
=======================

``dcamp_core`` is the three gain stages of ``dcamp`` without their control loops. Each stage is pseudo-differential: one sg13_lv_nmos per side with its source on vss, one sg13_lv_pmos load per side whose gate is a pin of the core, and, on stages 1 and 2, a cross-coupled MIM neutraliser per side. There is no tail source. The stage current is set by the input common mode, which the block will take from a replica of the unit input device, and every loop holds its stage's outputs at that level. The loops, the replica and the bias come in later steps, so this note covers the stages at their first hand-sized point (N = 4, 4, 8 at 28 uA/um, 4.48 mA). The core was first drawn with NMOS neutralisers and then redrawn with MIM neutralisers and short output nodes, and both are recorded here. ``design/dcamp.sizes`` now holds the optimiser's design point (N = 4, 4, 4 at 28.19 uA/um, 3.383 mA), drawn by the same script, whose figures are in "Optimiser and design point".

Sizes
-----

The stages are scaled copies of a unit. The netlist writer and the layout script both read the sizes file. At the hand-sized point it held the figures below.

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
     - MIM, 2.55 um square, 10.16 fF
     - 1.12
   * - 2
     - 4
     - 20
     - MIM, 2.55 um square, 10.16 fF
     - 1.12
   * - 3
     - 8
     - 40
     - no
     - 2.24

The design density is 28 uA/um, so the replica unit carries 140 uA and the stages 4.48 mA. Together with the replica that leaves about 0.38 mA of the 5.0 mA limit for the OTAs, ibias and the trim DAC, before mismatch (see case S1 of the design review). The density lies below the 44.7 uA/um at which a load leaves saturation at 1.08 V, which is reached first by slow transistors at 125 C (``make estimate``, "Device tables and gain feasibility"). Each side of a device is drawn as two halves of a common-centroid row, so the finger count a side must be even. Every row has a one-finger dummy at each end, with all its terminals on its own rail.

The neutraliser ties each stage output to the input of its own side, which is the opposite input of the transistor that drives it, so that it cancels that transistor's Cgd. Its value a unit is the input device's Cgd at tt and 28 uA/um from the device tables (2.547 fF), and a stage of scale N gets one square cap_cmim a side of N times that. The netlist writer sets the side from the kit's model (1.5 fF/um2 of plate and 40 aF/um of edge) on the 5 nm grid, and refuses a value below the 6.32 fF of the smallest 2 um plate. A MIM has no junction, so unlike the NMOS neutraliser of the first drawing it adds nothing to the output node but its plate parasitics. It does not track Cgd over the process corners, and at the cap corners it moves by 10 % (larger at ss_hot, smaller at ff_cold).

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
   * - NMOS neutraliser of the first drawing, C to gate and Cdd (fF)
     - 2.54, 3.93
     - 2.47, 3.98
     - 2.63, 3.89

The model is the plain gain model of "sunstage-sizer architecture" (section Gain model). Stage i has the gain A_i = -N_i (gm - jw Cdg) / Y_i, where Y_i holds N_i (gds and Cdd of input and load), the neutraliser's load on its output and the next stage's input admittance jw N (Cgg - Cgd A) with the next neutraliser's part. A neutraliser of capacitance Cn carries jw Cn (1 + A) on the input side and jw Cn (1 + 1/A) on the output side. The NMOS kind adds its own junction, and the MIM kind its plate, strap and via parasitics, which are zero on the schematic and which the gain model will take from the extracted core. The last node carries 400 fF. The gains are complex and set each other's Miller terms, so they are found by fixed-point iteration from -1. ``tclsh doc/first_order.tcl`` prints the calculation for each kind. No wiring capacitance is included.

.. list-table:: Gain at 1.9 GHz with MIM neutralisers on stages 1 and 2, first-order model against ngspice on the schematic
   :header-rows: 1

   * - Corner
     - Input (dB)
     - Stage 1
     - Stage 2
     - Stage 3
     - Total, model
     - Total, ngspice
   * - tt
     - -0.23 / 0.04
     - 13.89 / 14.49
     - 10.49 / 11.12
     - 5.47 / 5.57
     - 29.61
     - 31.23
   * - ss_hot
     - 0.08 / 0.34
     - 13.41 / 13.82
     - 9.98 / 10.42
     - 4.80 / 4.86
     - 28.26
     - 29.44
   * - ff_cold
     - -0.58 / -0.33
     - 14.10 / 14.73
     - 10.77 / 11.49
     - 6.07 / 6.20
     - 30.38
     - 32.09

Each stage cell gives model / ngspice. The ngspice figures are from ``signoff sim signoff/dcamp.toml core_ac --schematic --corner CORNER`` on the netlist that the tool writes from ``design/dcamp.sizes``. The model reads 1.2 to 1.7 dB low, most of it in stages 1 and 2. The unit figures come from a single 5 um instance, while the netlist draws each side as two halves, and the kit's model gives every instance a fixed share of gate and drain capacitance. The same chain of single units reads 1.6 to 1.7 dB below the chain of halves in ngspice ("Device tables and gain feasibility", section Device form), so that offset is about the size of the model's error. With NMOS neutralisers the model had read 0.7 to 1.2 dB low, because the junction of those neutralisers partly hid the same offset.

The same worksheet decides the neutralisation. With MIM neutralisers the chain gives 26.85 dB at tt without any, 27.83 dB on stage 1 only, 29.61 dB on stages 1 and 2, and 29.78 dB on all three. At ss_hot the figures are 25.41, 26.38, 28.26 and 28.36 dB. A stage 3 neutraliser would add 0.1 to 0.2 dB at the price of two more plates on the 400 fF node, so stage 3 goes without. In place of the NMOS neutralisers of the first drawing the MIMs give 0.74 dB (tt) and 1.19 dB (ss_hot) more in the model and 1.26 and 1.65 dB more in ngspice.

Gain over the corners
---------------------

The bench ``benches/core_ac.sp`` drives the core from 500 ohm per side into 400 fF per side. The load gates are held by an ideal servo that exists in the bench only: a voltage-controlled source of gain 1000 per output, through 1 Mohm into 1 F, so that each stage output sits at vcm at DC and each gate is still at every frequency of interest. vcm comes from a unit input device fed 140 uA. The bench prints the gain at 1.9 GHz, the core's supply current, the integrated output noise and the gain of each stage.

.. list-table:: core_ac on the schematic, MIM neutralisers
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Core current (mA)
     - vcm (V)
     - Load gate (V)
     - Gain with NMOS neutralisers (dB)
   * - tt
     - 31.23
     - 4.497
     - 0.623
     - 0.500
     - 29.97
   * - ss_hot
     - 29.44
     - 4.490
     - 0.652
     - 0.311
     - 27.79
   * - ff_cold
     - 32.09
     - 4.504
     - 0.600
     - 0.679
     - 31.38
   * - sf
     - 31.56
     - 4.498
     - 0.650
     - 0.534
     - 30.21
   * - fs
     - 31.14
     - 4.496
     - 0.596
     - 0.464
     - 29.96

At ss with 125 C the schematic gives 28.13 dB (``--corner ss_hot --at temp=125``), against 26.51 dB with NMOS neutralisers. Two crossings were run once on the schematic as well. Slow transistors at -40 C and 1.08 V give 32.15 dB with the load gates at 0.273 V (``--corner ss_hot --at temp=-40``), and fast transistors at 85 C and 1.08 V give 28.72 dB (``--corner ff_cold --at temp=85 --at vdd=1.08``). The core has a MIM in each neutralised stage, so the crossings of ss transistors with bcs passives and ff transistors with wcs passives now apply, and they are not run yet.

These figures leave out wiring and the loops' load on every node.

Layout
------

``layout/dcamp_core.tcl`` draws the core in Magic from the same sizes file, with the kit's device and MIM generators. The input rows of all three stages share one band, and the stages stand left to right in signal order. Each load row faces its own input row across the output bus: above the band for stages 1 and 3, below it for stage 2. Because stage 2 is flipped, the gates of each stage face the channel of the stage before it.

- The n output bus of a stage lies inside its input ring at the height of the next stage's lower gate track, so it runs straight on and becomes that track.
- The p output bus runs over the load drains, past the next input ring, and drops to that stage's middle gate run.
- No output node turns down the height of a row, and the p and n buses of a stage are about 1.8 um apart.
- Every row is common-centroid per side (dummy, P, N, N, P, dummy), with drains shared between fingers and each drain column strapped once in metal2 to its bus.
- The input rows sit in p+ rings on vss, which share bars, and each load row in its own n+ ring on vdd in its own n-well. The n-wells are joined by metal1 rails and a metal2 riser on the right edge.
- The MIMs of stages 1 and 2 sit over their input row, the p one on the left and the n one on the right, with TopMetal1 straps and via stacks to their plates.

``signoff run signoff/dcamp.toml`` gives zero DRC errors, an LVS match of 40 devices and 12 ports, an area of 630.9 um2 (39.7 um by 15.9 um), and 102.8 fF of wiring capacitance in all. The first drawing, with NMOS neutralisers in their own rows and output trunks in channels between the stages, had 712 um2 and 115.8 fF.

``make rings`` runs ``layout/guard_rings.py`` on the built GDS. It finds every transistor group (three input rows and three load rows) and confirms that each NMOS group lies inside a closed p+ ring tied to vss and each PMOS group inside a closed n+ ring in n-well tied to vdd. LVS drops shorted dummies and merges parallel fingers, so a missing dummy or a broken ABBA order would still pass.

Wiring of each node
-------------------

.. list-table:: Wiring in fF, to ground (rails and load gates) / to the twin node / to other nodes / in all (``make node-wiring``)
   :header-rows: 1

   * - Node
     - First drawing
     - Redrawn
   * - inp
     - 2.74 / 1.50 / 1.10 / 5.34
     - 2.20 / 0.52 / 0.88 / 3.59
   * - inn
     - 2.97 / 1.50 / 1.08 / 5.56
     - 2.23 / 0.52 / 1.13 / 3.89
   * - n1p
     - 11.35 / 4.12 / 2.10 / 17.58
     - 9.79 / 1.45 / 1.89 / 13.12
   * - n1n
     - 10.78 / 4.12 / 2.32 / 17.22
     - 9.50 / 1.45 / 1.95 / 12.90
   * - n2p
     - 12.08 / 3.90 / 1.86 / 17.83
     - 10.71 / 1.32 / 1.53 / 13.56
   * - n2n
     - 11.39 / 3.90 / 2.46 / 17.75
     - 10.67 / 1.32 / 1.72 / 13.71
   * - outp
     - 15.28 / 2.04 / 0.97 / 18.30
     - 14.15 / 0.74 / 0.68 / 15.57
   * - outn
     - 14.96 / 2.04 / 1.10 / 18.11
     - 13.39 / 0.74 / 0.72 / 14.85

The first drawing's figures are from the same command on its layout, with NMOS neutralisers (commit 8ac88d1). The coupling between twin nodes fell to a third, but the internal nodes carry 13 fF, not the 9 fF that half of the first drawing would be, so the aim of halving the wiring is missed. Most of what is left is the drain metal that the kit's device generator draws with full contact coverage, 0.25 um from the source strips. We measured it by cutting n1p into labelled pieces in a scratch copy of the layout and extracting each piece, a run that is not kept in the repository: the drain strips alone carry 6.8 fF on each internal node and 13.2 to 13.4 fF on outp and outn, the straps and bus 1.5 fF, the next stage's gate zone 2.4 fF and the two MIMs 2.4 fF. Drain and source contacts at half coverage would bring the internal nodes to about 10 fF, but they add source and drain resistance that the sign-off extraction (capacitance only) cannot see, and a first try of them broke LVS, so they are not used.

Gain after extraction
---------------------

.. list-table:: core_ac on the extracted netlist (``signoff sim signoff/dcamp.toml core_ac --corner CORNER``)
   :header-rows: 1

   * - Corner
     - Redrawn (dB)
     - Stage 1, 2, 3 (dB)
     - Schematic (dB)
     - First drawing (dB)
   * - tt
     - 28.78
     - 13.32, 10.29, 5.28
     - 31.23
     - 25.43
   * - ss_hot
     - 26.82
     - 12.58, 9.55, 4.57
     - 29.44
     - 23.17
   * - ff_cold
     - 29.98
     - 13.74, 10.75, 5.91
     - 32.09
     - 27.15
   * - sf
     - 29.01
     - 13.42, 10.38, 5.31
     - 31.56
     - 25.56
   * - fs
     - 28.78
     - 13.32, 10.28, 5.33
     - 31.14
     - 25.53

Every figure is at the same current (4.50 mA in the core at tt) and agrees with the core_gain_1g9 row of ``signoff run``. At ss with 125 C the extracted core gives 25.46 dB. Extraction now costs 2.45 dB at tt, against 4.54 dB in the first drawing, and the redraw gains 3.35 dB at tt and 3.65 dB at ss_hot after extraction. Of that, the MIM neutralisers bring 1.26 dB at tt on the schematic. The rest comes from the shorter nodes and from the NMOS neutraliser's junction, which Magic counted twice in the first drawing because it gave a device whose source and drain are one net the diffusion of the whole net as its source area.

The sign-off extraction is of capacitance only. With ``parasitics = "rc"`` set for dcamp_core in a copy of ``signoff/dcamp.toml``, the same bench gives 27.88 dB at tt and 25.77 dB at ss_hot, about 1 dB less. Most of that is bias: the core's current falls from 4.50 to 4.36 mA, because the stage sources sit about 2.7 mV above the bench's ideal ground through the vss rail (an operating point of that run's deck, read at three source nodes), while the replica that sets vcm sits on the ideal ground. The replica will sit inside the block, so the resistance of the rails is to be judged again when it does.

The loss row will compare the finished block against this bench.

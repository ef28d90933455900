Gain model
==========

``sizer/model.tcl`` predicts the gain of the chain at 1.9 GHz from the device tables and the wiring table alone. It is the model that the optimiser will search, so it is held to ``core_ac`` on the schematic and on the extracted core at every corner before anything is sized with it.

Chain
-----

The model takes a sizes file and a corner and builds the half circuit of the three stages:

- The replica holds every stage at the design density, so the input devices sit at Vgs = Vds = vcm, solved from the NMOS table, and the loads at \|Vds\| = vdd - vcm with the same current.
- Each side of a stage is drawn by the netlist writer as two halves. A capacitance of one instance is a part per um and a part that the kit's model gives every instance whatever its width ("Device tables and gain feasibility", section Device form). The model takes both parts from the 5 um table entry and its wide twin, so a side carries its width times the part per um and twice the part per instance.
- gm and Cdg act from a stage's input to its output, and Cgd and Cgg load its input, each where it applies. A neutraliser of capacitance Cn ties each input to the opposite output. The half circuit (500 ohm source, three stages, 400 fF load) is solved exactly at 1.9 GHz, which is the fixed point that an iteration of the Miller terms would reach.
- A MIM neutraliser has the capacitance that the kit's cap_cmim model gives its plate at the corner (1.5 fF/um2 scaled by 1.1 at ss_hot and 0.9 at ff_cold, and 40 aF/um of edge). Its plate, strap and via parasitics are part of the wiring of its nodes.
- The wiring of each node comes from the wiring table. A coupling to the twin node counts twice in the half circuit, and a coupling to any other node is taken to ground.
- The loops' load on each node is a term of its own (``-loops``), which the comparison with ``core_ac`` leaves out because the bench has none.

The model returns the gain, each stage's gain, the supply current of the stages and the values that the constraints need: vcm, the load's \|Vds\| and Vdsat with their margin, and the load gate voltage.

An NMOS neutraliser has its gate, drain and source at vcm, so the tables hold it apart (``sg13_lv_nmos_CORNER_neutral.csv``): the capacitance from the gate to drain and source, which is the neutralising one, from the gate to the bulk, and from drain and source to the bulk, per um at every length, finger count and voltage. Its finger width is free, so the model interpolates between the tables' finger widths. On the first slice, which had NMOS neutralisers, the model gives 29.89, 27.63 and 31.31 dB at tt, ss_hot and ff_cold, against 29.97, 27.79 and 31.38 dB from ``core_ac`` on that schematic (``tests/model.test``).

Wiring table
------------

``make wiring`` draws the core at seven scale sets (``design/wiring/*.sizes``), extracts each with ``signoff extract`` through ``signoff/wiring.toml``, and fits every part of every node kind as fixed + d N(driver) + l N(load), where the driver is the stage whose output the node is and the load the stage whose gates it takes. Stages 1 and 2 keep their MIM neutralisers, so their scales start at 4, the smallest that gives a MIM of at least the 6.32 fF of a 2 um plate, and stage 3 starts at 2.

.. list-table:: Scale sets drawn
   :header-rows: 1

   * - N1, N2, N3
     - Purpose
   * - 4, 4, 2
     - the smallest stages
   * - 4, 4, 8
     - the committed design
   * - 6, 6, 10 and 8, 8, 12
     - steps above the design
   * - 12, 12, 12
     - the largest stages
   * - 8, 4, 6 and 4, 10, 4
     - unlike scales, so that the fit tells the stages apart

.. list-table:: Fitted wiring, fixed / per driver scale / per load scale (fF, ``build/wiring/fit.csv``)
   :header-rows: 1

   * - Node
     - To ground
     - To twin
     - To other nodes
   * - input
     - 0.621 / - / 0.398
     - 0.417 / - / 0.025
     - 0.527 / - / 0.116
   * - n1
     - 0.983 / 1.754 / 0.413
     - 0.996 / 0.079 / 0.032
     - 1.011 / 0.127 / 0.107
   * - n2
     - 0.708 / 1.753 / 0.371
     - 0.785 / 0.078 / 0.028
     - 0.476 / 0.122 / 0.087
   * - output
     - 0.083 / 1.712 / -
     - 0.292 / 0.056 / -
     - 0.036 / 0.084 / -

A stage output costs about 1.75 fF to ground a unit of its own scale and 0.4 fF a unit of the next stage. ``make wiring`` prints the fit against every extracted node and part, and fails when a node total, or a part above 0.5 fF, is more than 20 % off. Every node total is within 6 %, and the largest part error is 15 % (coupling of inn to other nodes at 8, 4, 6). The fit covers Magic's nominal extraction only.

Reference bias
--------------

The netlist writer also writes ``dcamp_bias`` (``netlist/dcamp_bias.spice``): the replica as whole input units of the sizes (one today), diode-connected, with its feed of units times unit width times density (127 uA at the design point). It is a bench cell, given to every bench through the spice include of ``signoff/dcamp.toml``, and never a library cell, so its ideal feed never enters a signed-off block. ``core_ac`` instantiates it, and the feed is drawn from the bench's own reference source, so idd_ma counts the stages alone. ``tests/bias.test`` holds idd_ma at tt to the model's stage current within 2 % (3.045 against 3.047 mA at the design point).

Prediction
----------

``make prediction`` runs the model at every corner without wiring and with the wiring table, runs ``core_ac`` on the schematic (``signoff sim signoff/dcamp.toml core_ac --schematic``), and reads the extracted gains of the last ``signoff run`` (``build/signoff/dcamp/spec/values.csv``). It fails when either error is past 1.5 dB at any corner.

.. list-table:: Gain at 1.9 GHz in dB at the hand-sized point (N = 4, 4, 8), from ``make prediction`` before the optimiser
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
     - 31.14
     - 31.23
     - -0.09
     - 28.74
     - -2.40
     - 28.78
     - -2.46
     - -0.06
     - -0.03
   * - ss_hot
     - 29.25
     - 29.44
     - -0.18
     - 26.85
     - -2.40
     - 26.82
     - -2.61
     - -0.21
     - +0.03
   * - ff_cold
     - 32.02
     - 32.09
     - -0.07
     - 29.79
     - -2.23
     - 29.98
     - -2.11
     - +0.12
     - -0.20
   * - sf
     - 31.47
     - 31.56
     - -0.08
     - 29.03
     - -2.44
     - 29.01
     - -2.54
     - -0.10
     - +0.02
   * - fs
     - 31.04
     - 31.14
     - -0.10
     - 28.68
     - -2.36
     - 28.78
     - -2.37
     - -0.00
     - -0.09

The model reads within 0.2 dB of the schematic and of the extracted core at every corner. The schematic error, the wiring term and the rest of the extraction loss are each small, so the agreement does not rest on a cancellation. The rest of the loss (the extracted device form, with each finger its own device and the drawn diffusion) stays within 0.21 dB. This was the hand-sized point. At the optimiser's design point the model agrees within 0.38 dB ("Optimiser and design point"), and proof:prediction is closed.

Tests
-----

``tests/model.test`` checks stages 2 and 3 against a hand calculation within 0.01 dB, and shows that Cgd and Cdg swapped (1.7 dB) or a doubled gm (6 dB) would miss it. It holds the first slice with NMOS neutralisers to ngspice within 0.3 dB. It also checks that a length, density, finger width or neutraliser bias outside the tables, a missing or garbled table, an unknown corner, the kit nokit and wiring without a node each fail with a message, and that an error just past 1.5 dB fails the comparison. ``tests/wiring.test`` checks the fit on hand-made netlists with known coefficients, its failure on fewer than three scale sets or a missing node, and the 20 % bound on both sides.

Unlimited-budget optimum
========================

Section II of "A CMOS multistage RF amplifier with DC coupling" sizes the three stages as scaled copies of one unit with no limit on the current, and finds that its design vehicle would then draw 65 mA. We derive the same optimum again for ``dcamp_core`` on the IHP tables, because it is the wasteful reference against which the budget search is judged. ``sizer/unlimited.tcl`` computes it, and ``tclsh sizer/sizer.tcl unlimited build/tables`` prints it.

Plain model
-----------

The plain model is the one of the paper:

- Stage i is N_i copies of the 5 um, 2-finger unit at L = 0.13 um, so its transconductance is N_i g, its input capacitance N_i c_in and its own output capacitance N_i c_out.
- c_in is the unit's Cgg and c_out the Cdd of the NMOS and of its PMOS load together. Both are taken with the far terminal at AC ground, so the Miller terms are left out.
- Stage i drives its own output capacitance and the gates of stage i+1. Stage 3 drives CL = 400 fF.
- The 500 ohm source drives the gates of stage 1.
- The load is taken as purely capacitive, so gds is left out.

The figures come from ``::sizer::estimate::unit build/tables tt DENSITY``, at tt and 1.9 GHz.

Optimum ratio
-------------

With w = 2 pi 1.9 GHz, the magnitude of the gain is::

    A = 1 / sqrt(1 + (w Rs N1 c_in)^2)  *  prod(i = 1..3) N_i g / (w (N_i c_out + N_(i+1) c_in))

where N_4 c_in stands for CL. We write a = c_out / c_in, b = w Rs CL and x_i = N_(i+1) / N_i, with x_3 = CL / (N3 c_in). Stage i then has the gain (g / (w c_in)) / (a + x_i), which depends on its own ratio alone, and x_1 x_2 x_3 = CL / (N1 c_in). For a given N1 the product of the ratios is fixed, and the product of 1 / (a + x_i) is largest when all three ratios are equal, because ln(a + x) is convex in ln x. This is the symmetry that the paper points out. With x_i = x::

    A(x) = (w_T / w)^3 / ((a + x)^3 sqrt(1 + b^2 / x^6)),    w_T = g / c_in

    d ln A / dx = -3 / (a + x) + 3 b^2 / (x (x^6 + b^2)) = 0

    x^7 = a b^2,    x = (a b^2)^(1/7)

At this ratio b^2 / x^6 = x / a, so the gain and the scales are::

    A_max = (w_T / w)^3 sqrt(a) / (a + x)^(7/2)
    N1 = CL / (c_in x^3),    N2 = x N1,    N3 = x^2 N1
    I = 2 W_unit J N1 (1 + x + x^2)

where J is the current density and W_unit = 5 um. The ratio depends on the bias only through a, and only as its seventh root, so a change of 10 % in a moves x by 1.4 %. The optimum is flat. At x = 1.0 the gain is 1.1 dB lower, and at x = 1.5 it is 0.6 dB lower.

Optimum overdrive
-----------------

The bias enters A_max through w_T and a. Since x is optimal for each a, its own change drops out, and::

    d ln A_max / dVov = 3 d ln w_T / dVov - 3 (da / dVov) / (a + x)

The optimum overdrive is where d ln w_T / dVov = (da / dVov) / (a + x). On our tables this is never met. gm / Cgg of the NMOS still rises at the top of the tables (\|Vgs\| = 1.0 V), while a stays between 0.92 and 0.99 from 5 to 82 uA/um. The plain gain therefore rises with the overdrive until the PMOS load, which carries the same density, leaves saturation. Because the plain model has no gds it cannot see this, so we hold it at that edge, which is where \|Vds\| = vdd - vcm of the load reaches its Vdsat at tt and 1.2 V. The edge is at 82.4 uA/um, with Vov = 0.315 V on the NMOS.

Hand calculation
----------------

.. list-table:: Unit at 82.4 uA/um, tt, 1.2 V (5 um, 2 fingers)
   :header-rows: 1

   * - Figure
     - Value
   * - vcm, NMOS Vov
     - 0.761 V, 0.315 V
   * - Load \|Vds\|, Vdsat
     - 0.439 V, 0.439 V
   * - gm
     - 2469 uS
   * - Cgg, Cgd, Cdg
     - 7.496 fF, 2.569 fF, 3.764 fF
   * - Cdd of the NMOS and of the PMOS
     - 3.578 fF, 3.404 fF
   * - gds of the NMOS and of the PMOS
     - 122 uS, 353 uS

The plain model takes the following steps:

- c_out = 3.578 + 3.404 = 6.982 fF, and a = 6.982 / 7.496 = 0.9314.
- w = 11.938e9 rad/s, so b = 11.938e9 x 500 x 400e-15 = 2.388 and a b^2 = 5.310.
- x = 5.310^(1/7) = 1.2694, and x^3 = 2.0453.
- N1 = 400 / (7.496 x 2.0453) = 26.09, N2 = 33.12 and N3 = 42.04, which is 101.25 units.
- I = 2 x 5 um x 82.4 uA/um x 101.25 = 83.4 mA.
- w_T / w = 2469 uS / (11.938e9 x 7.496 fF) = 27.59, so A_max = 27.59^3 x 0.9651 / 2.2008^3.5 = 1282, or 62.2 dB.

The unlimited-budget current of the plain model is 83.4 mA, against the 65 mA that the paper found for its 0.25 um design.

Numeric check
-------------

``::sizer::unlimited::search_plain`` searches the same plain model without the equal-ratio assumption. It takes N1 from 2 to 80 in steps of 1 and both ratios N2 / N1 and N3 / N2 from 0.5 to 3.0 in steps of 0.05, and then refines the best grid point by a pattern search down to steps of 1e-5. The best grid point is N1 = 26 with ratios 1.25 and 1.30, each within one grid step of 1.2693. The refined search gives 1.2693 for all three ratios, the load's included, and 83.4 mA.

Full model
----------

The refined optimum uses the gain model's solver (``::sizer::model::solve``) with the unit's own figures, that is gm, gds of both devices, Cgg, Cgd and Cdg where each applies, and Cdd of both devices, with the Miller terms solved exactly. Scales and density are searched together from the plain optimum, for stages without a neutraliser and for the MIM neutralisers of ``design/dcamp.sizes`` (2.547 fF a unit on stages 1 and 2). There is no wiring and no loop load.

.. list-table:: Refined optimum at tt (``tclsh sizer/sizer.tcl unlimited build/tables``)
   :header-rows: 1

   * - Neutralisers
     - Density
     - NMOS Vov
     - N1, N2, N3
     - N2/N1, N3/N2, CL/(N3 Cgg)
     - Gain
     - Current
   * - none (plain model)
     - 82.4 uA/um
     - 0.315 V
     - 26.09, 33.12, 42.04
     - 1.269, 1.269, 1.269
     - 62.16 dB
     - 83.4 mA
   * - none
     - 62.5 uA/um
     - 0.273 V
     - 6.94, 10.22, 15.16
     - 1.473, 1.483, 3.565
     - 32.89 dB
     - 20.2 mA
   * - MIM on stages 1 and 2
     - 55.4 uA/um
     - 0.257 V
     - 12.76, 20.74, 17.58
     - 1.626, 0.848, 3.091
     - 38.03 dB
     - 28.3 mA

The plain model reads about 30 dB high and its stages are three to four times too large, because its load is not capacitive at 1.9 GHz. At 62.5 uA/um the unit's gds is 307 uS, against 81 uS for w c_out. The full model therefore wants smaller stages and a larger ratio between them, and its last stage drives 3.1 to 3.6 times its own gate capacitance in CL. Its gain peaks at an interior density, and more current beyond it lowers the gain, as the paper notes. The refined current is 20 to 28 mA, four to six times the 4.9 mA of our budget.

Both refined densities are above the density limit of 44.7 uA/um ("Device tables and gain feasibility"). The load leaves saturation at 1.08 V there, so the unlimited optimum is a reference and no design. The unit form of the tables also reads 1.3 to 1.8 dB below the drawn devices.

Tests
-----

``tests/unlimited.test`` checks the following:

- the closed form on a made-up unit against a hand calculation;
- the grid's best ratios within one grid step (0.05) of the closed form, and the refined search within 1e-3 on all three ratios;
- the closed-form ratio and current against the hand calculation above, within 0.005 and 5 %;
- the plain gain rising up to the load's saturation edge, with the load at its Vdsat there;
- that no density or scale 5 % away beats the refined optimum with MIM neutralisers.

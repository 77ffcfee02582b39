Coil model
==========

The VCO coil is a symmetric octagon of 3 whole turns, 410 um across the flats of its outer
edge, with 25 um met5 traces at 2 um spacing. A met4 shunt runs under the whole met5
winding, and a met4 crossunder carries each turn change. The pi model is the library's own
and is not measured.

``make`` writes the model to ``build/models/coil.spice`` from the geometry on the Makefile's
``COIL`` line::

    tclsh models/coil_model.tcl -turns 3 -outer 410 -width 25 -spacing 2 -shunt 1 -output build/models/coil.spice

The writer has no default geometry. It refuses to run unless you give each of ``-turns``,
``-outer``, ``-width``, ``-spacing`` and ``-shunt``. To try another coil, change the ``COIL``
line, which the unit tests read as well.

=============  =======  ===============================================================
subcircuit     ports    contents
=============  =======  ===============================================================
coil           p1 p2    coil_branch, a capacitor from each port to ground and one
                        between the ports
coil_branch    p1 p2    R_dc and L - L2 in series with the ladder R2 || L2
=============  =======  ===============================================================

The command above prints these figures for the built coil (nominal corner, 27 C).

=================================  ==========
figure                             value
=================================  ==========
L                                  4.5504 nH
R_dc                               2.5195 ohm
R_ac at 948 MHz                    2.9478 ohm
R_ac at 1396 MHz                   3.0827 ohm
ladder R2                          0.7712 ohm
ladder L2                          0.1447 nH
capacitance at each port           386.56 fF
capacitance between the ports      63.01 fF
=================================  ==========

The ladder is fitted to R_ac at 948 and 1396 MHz, so its fit error is 0.000 % there. At
1172 MHz it is 0.001 %.

Model
-----

L comes from the current-sheet formula for an octagon (``sizing::coil_l``). R_dc counts
squares along the centre line of each turn with Magic's nominal values from the kit's tech
file (29 and 47 mohm/sq, 0.38 ohm a via4 cut). Under the shunt, the winding's sheet
resistance is that of met5 and met4 in parallel. Each turn change swaps its crossing window
for a 45 degree met5 jog and a met4 crossunder of sqrt(2)(w + s) + w, with a w by w via4
landing at each end. Each layer is scaled by its kit res-corner parameter over nominal, and
temperature by 1 + 3.5e-3 (T - 30). The netlist does the same with expressions on the kit's
parameters and tc1 at tnom = 30, so you must include the kit's parameters_res file first.

Kuhn and Ibrahim's crowding term, 1 + (f/f_crit)^2 / 10, assumes the field mu0 I / (w + s) of
the inner turns of a dense spiral. Three turns around a 252 um opening see far less, so
``sizing::coil_r`` weights the term of each turn by the eddy loss that the cross-section
field gives it, and rolls it off as 1 / (1 + (f/f_sat)^2) with f_sat = 1.5 R_sh / (mu0 w), a
constant fitted to the filament split. The weights are 0.050, 0.0036 and 0.086, outer turn
first (key ``turn_weight`` of ``sizing::coil_r 3 410 25 2 948e6 nom 27 -shunt 1``). At ss,
the unweighted term would be 5.9 at 948 MHz and 11.6 at 1396 MHz, against 1.13 and 1.20 with
the weights (keys ``f_crit`` and ``crowding`` of ``sizing::coil_r 3 410 25 2 F high 85
-shunt 1``).

The skin term is the slab form for a trace whose own field reaches both faces, 1.0001 at
948 MHz at tt. Yue and Wong's form, 1.18 there with ``-skin yue``, assumes a return current
under the trace, which the coil lacks.

Half the substrate capacitance sits at each port. It is counted from Magic's area and
perimeter coefficients of the bottom layer, met4 under the shunt. Only the outer and inner
edges of the winding count as perimeter, because Magic shields facing edges. One capacitor
between the ports holds the sidewall coupling of each gap on both metals, weighted by the
square of its voltage share (n - k)/n. R2 follows the winding's corner and tc1.

Resistance and Q
----------------

These figures come from ``sizing::coil_l 3 410 25 2`` (4.550 nH), ``sizing::coil_r 3 410 25 2
F CORNER T -shunt 1`` and ``sizing::tank_rp`` in tclsh, with Q = wL / R_ac.

=================  =======  ==========  ==========  =====  ==========
corner             f (MHz)  R_dc (ohm)  R_ac (ohm)  Q      R_p (ohm)
=================  =======  ==========  ==========  =====  ==========
tt, nom, 27 C      948      2.520       2.948       9.19   249.2
tt, nom, 27 C      1396     2.520       3.083       12.95  516.8
ss, high, 85 C     948      3.524       3.945       6.87   186.2
ss, high, 85 C     1396     3.524       4.150       9.62   383.8
=================  =======  ==========  ==========  =====  ==========

At ss and 948 MHz, R_p is above the first budget's 150 ohm (numtank architecture, section
VCO core), and Q is just under the 7 that the same section estimates. Without the shunt
(``sizing::coil_r 3 410 25 2 948e6 high 85``), the coil would have 5.849 ohm, Q 4.63 and
125.6 ohm there.

Cross-checks
------------

The winding's AC/DC ratio from ``python3 crosscheck/coil_filaments.py 3 410 25 2 R_SH 2.105
F`` is set against the skin and crowding terms of ``sizing::coil_r 3 410 25 2 F CORNER T
-shunt 1``. The script takes the shunted winding as one bar of 2.105 um (met5 and met4
together) with R_SH = 0.017746 ohm/sq at tt, 27 C and 0.024792 ohm/sq at ss, 85 C.

=================  =======  ==========  ===========  ==========
corner             f (MHz)  filaments   closed form  difference
=================  =======  ==========  ===========  ==========
tt                 948      1.2007      1.1880       -1.1 %
tt                 1396     1.2901      1.2472       -3.3 %
ss                 948      1.1349      1.1321       -0.2 %
ss                 1396     1.2121      1.1967       -1.3 %
=================  =======  ==========  ===========  ==========

``tclsh tests/all.tcl -file coil.test`` runs the written model in ngspice on the kit's
headers. L, R_dc at tt and ss, and Re(Z) at 948 MHz with the model's own capacitance taken
out, land within 0.003 % of the procedures. A tank at ss tuned for 948 MHz with coil_l's L
reaches zero phase at 953.8 MHz, because the ladder lowers the inductance a little at
frequency. It peaks there at 187.7 ohm, 0.8 % above ``tank_rp``.

The same file extracts two 25 by 100 um bars 2 um apart in Magic and compares each bar's
capacitance to substrate with the writer's count.

=============  ==========  ==========  ==========
bar            Magic       counted     difference
=============  ==========  ==========  ==========
met5           22.24 fF    21.63 fF    -2.8 %
met5 on met4   33.75 fF    26.55 fF    -21.3 %
=============  ==========  ==========  ==========

Under the shunt, the count leaves out met5's fringe beyond the met4 edge, so the port
capacitance of the built coil is low. The test of the shunted bar fails on this.

Limitations
-----------

The model has no substrate loss, so its Q is an upper bound. It leaves out the met4 overlap
at the crossings and the octagon's corners. Met4 and via4 follow met5's tc1 instead of the
kit's 3.424e-3 and 1.77e-3.

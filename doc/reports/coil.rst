Coil model
==========

The VCO coil is a symmetric octagon of 3 whole turns, 410 um across the flats of its outer
edge, with 25 um met5 traces at 2 um spacing. A met4 shunt runs under the met5 winding, and
at each turn change one half of the winding passes under the other on a met4 crossunder. The
pi model is the library's own and is not measured.

``make`` writes the model to ``build/models/coil.spice`` from the geometry on the Makefile's
``COIL`` line::

    tclsh models/coil_model.tcl -style symmetric -turns 3 -radius 205 -width 25 -spacing 2 -shunt 1 -output build/models/coil.spice

The options are those of ``numtank::spiral``. ``-radius`` is the outer edge's distance from
the centre to a flat, so the 410 um coil has a radius of 205 um. ``-style`` is ``symmetric``
(whole turns, met4 crossunders) or ``plain`` (any multiple of half a turn, one met4
underpass). The writer has no default geometry. It refuses to run unless you give each of
``-style``, ``-turns``, ``-radius``, ``-width``, ``-spacing`` and ``-shunt``, and it passes on
the generator's own refusal of a coil that cannot be drawn. Every refusal is one line that
starts with ``coil_model:``. To try another coil, change the ``COIL`` line, which the unit
tests read as well.

=============  =======  ===============================================================
subcircuit     ports    contents
=============  =======  ===============================================================
coil           p1 p2    coil_branch, a capacitor from each port to ground and one
                        between the ports
coil_branch    p1 p2    R_dc and L - L2 in series with the ladder R2 || L2
=============  =======  ===============================================================

The command above prints these figures for the built coil. R_dc is at the nominal corner
with no temperature term, and the other resistances are at the nominal corner and 27 C.

=================================  ==========
figure                             value
=================================  ==========
L                                  4.5504 nH
R_dc                               2.5954 ohm
share of R_dc in met5              1.4660 ohm
share of R_dc in met4              1.1182 ohm
share of R_dc in via4              0.0113 ohm
met5 centre line                   125.2315 squares
met4 crossunders                   6.0163 squares
via4 cuts                          12390
R_dc at 27 C                       2.5681 ohm
R_ac at 948 MHz                    2.9962 ohm
R_ac at 1396 MHz                   3.1310 ohm
ladder R2                          0.7708 ohm
ladder L2                          0.1446 nH
capacitance at each port           400.52 fF
capacitance between the ports      66.17 fF
of which the crossings             20.07 fF
=================================  ==========

The ladder is fitted to R_ac at 948 and 1396 MHz, so its fit error is 0.000 % there. At
1172 MHz it is 0.001 %.

Model
-----

The writer draws the coil with ``numtank::spiral`` in a child interpreter whose painting
commands do nothing (``sizing::coil_drawing``). It then has the centre line from
``numtank::spiral_path`` and the via4 fields that the generator paints, so the model and
the drawn coil come from the same numbers.

L comes from the current-sheet formula for an octagon (``sizing::coil_l``) with an outer
diameter of twice the radius. The formula takes half turns, so a plain spiral gets its L the
same way.

R comes from ``sizing::coil_r_drawn``. It cuts the centre line into pieces of at most
0.5 um, with the square end past each port. Each piece carries its met5 squares, its met4
squares where met4 is drawn (a crossunder, an underpass, or the shunt outside the crossing
windows), and the via4 cuts that Magic writes into the fields over it. The cut count of a
field comes from Magic's via4 output rule (0.19 um border, 0.8 um cuts at 0.8 um). Solving
that two-metal chain for 1 A from p to n gives R_dc with Magic's nominal values from the
kit's tech file (29 and 47 mohm/sq, 0.38 ohm a via4 cut), so a DC comparison with Magic's
extraction tests the drawing rather than the coefficients. The chain counts what a count of
squares in parallel leaves out. Each crossing window holds met5 or met4 alone, and the
current moves between the two metals through the via4 fields at each window's edge and at
the ports.

The DC loss in each layer gives its share of R_dc. The netlist scales each share by its kit
res-corner parameter over nominal (``sw_sky130_fd_pr__res_generic_m5_rs``, ``_m4_rs`` and
``sw_rcvia4``), and temperature by tc1 = 3.5e-3 at tnom = 30, so you must include the kit's
parameters_res file first. The shares are exact at nominal. At ss, where the corners move
met5 and met4 apart, the netlist's R_dc lies 0.04 % above a fresh solve.

At frequency, the same chain carries the slab skin term of each metal and the crowding term
on the winding. Kuhn and Ibrahim's crowding term, 1 + (f/f_crit)^2 / 10, assumes the field
mu0 I / (w + s) of the inner turns of a dense spiral. Three turns around a 252 um opening see
far less, so each bar of the drawn cross-section through the centre gets a weight from the
eddy loss that the cross-section field gives it, and the term rolls off as
1 / (1 + (f/f_sat)^2) with f_sat = 1.5 R_sh / (mu0 w), a constant fitted to the filament
split. The weights are 0.050, 0.0036 and 0.086, outer turn first (key ``turn_weight`` of
``sizing::coil_r 3 410 25 2 948e6 nom 27 -shunt 1``, whose formula bars lie where the drawn
ones do).

The skin term is the slab form for a trace whose own field reaches both faces, 1.0001 at
948 MHz at tt. Yue and Wong's form, 1.18 there with ``-skin yue``, assumes a return current
under the trace, which the coil lacks.

Half the substrate capacitance sits at each port. The writer counts each piece's area at the
coefficient of its bottom layer, met4 under the shunt, and each edge that faces no
neighbouring turn as perimeter, because Magic shields facing edges. One capacitor between the
ports holds the sidewall coupling of every pair of facing segments on both metals and the
met5 over met4 overlap where the crossunders cross. Each is weighted by the square of the
voltage between its two ends, taken as falling evenly along the centre line. R2 follows the
metals' corners and tc1.

Drawn against formula
---------------------

The formula model that the drawn one replaces counted a closed octagon for every turn. These
figures come from ``sizing::coil_r 3 410 25 2 948e6 nom 30 -shunt 1`` and
``sizing::coil_r_drawn [sizing::coil_drawing symmetric 3 205 25 2 1] 948e6 nom 30`` in
tclsh, and from the printed capacitances of the two writers.

=============================  =========  ==========
figure                         formula    drawn
=============================  =========  ==========
met5 squares                   128.36     125.23
met4 crossunder squares        5.05       6.02
via4 cuts                      900        12390
R_dc at nominal, 30 C          2.5463     2.5954
capacitance at each port       386.56 fF  400.52 fF
capacitance between the ports  63.01 fF   66.17 fF
=============================  =========  ==========

The drawn winding is shorter, because its ports leave a gap of two pitches on the bottom
flat. Its crossunders are longer, because they run on past the window to clear the crossing
diagonal. Together these take 0.011 ohm off R_dc. Met5 alone over the crossing windows, where
the shunt is open, adds 0.045 ohm, and the current's passage between the metals through the
via4 fields adds 0.022 ohm, against the formula's 0.007 ohm of landing cuts. R_dc rises by
1.9 % in all. The port capacitance gains the edges of the port gap and the crossing windows. The
sidewall coupling falls from 63.01 to 46.10 fF with the facing lengths and voltages of the
drawn turns, and the crossings add 20.07 fF that the formula left out. L is the same.

Resistance and Q
----------------

These figures come from ``sizing::coil_l 3 410 25 2`` (4.550 nH),
``sizing::coil_r_drawn [sizing::coil_drawing symmetric 3 205 25 2 1] F CORNER T`` and
``sizing::tank_rp`` in tclsh, with Q = wL / R_ac.

=================  =======  ==========  ==========  =====  ==========
corner             f (MHz)  R_dc (ohm)  R_ac (ohm)  Q      R_p (ohm)
=================  =======  ==========  ==========  =====  ==========
tt, nom, 27 C      948      2.568       2.996       9.05   245.2
tt, nom, 27 C      1396     2.568       3.131       12.75  508.8
ss, high, 85 C     948      3.595       4.016       6.75   182.9
ss, high, 85 C     1396     3.595       4.222       9.45   377.3
=================  =======  ==========  ==========  =====  ==========

At ss and 948 MHz, R_p is above the first budget's 150 ohm (numtank architecture, section
VCO core), and Q is under the 7 that the same section estimates. Without the shunt
(``sizing::coil_r_drawn [sizing::coil_drawing symmetric 3 205 25 2 0] 948e6 high 85``), the
coil would have 5.778 ohm, Q 4.69 and 127.2 ohm there.

Cross-checks
------------

The winding's AC/DC ratio from ``python3 crosscheck/coil_filaments.py 3 410 25 2 R_SH 2.105
F`` is set against the skin and crowding terms of ``sizing::coil_r 3 410 25 2 F CORNER T
-shunt 1``, which the drawn model shares. The script takes the shunted winding as one bar of
2.105 um (met5 and met4 together) with R_SH = 0.017746 ohm/sq at tt, 27 C and
0.024792 ohm/sq at ss, 85 C.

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
out, land within 0.04 % of ``sizing::coil_l`` and ``sizing::coil_r_drawn``. A tank at ss tuned
for 948 MHz with coil_l's L reaches zero phase at 953.8 MHz, because the ladder lowers the
inductance a little at frequency. It peaks there at 184.4 ohm, 0.8 % above ``tank_rp``.

``tclsh tests/all.tcl -file coil_model.test`` checks the writer's R_dc against hand counts.
For a symmetric coil of 2 turns, radius 100 um, 10 um at 2 um without a shunt, the writer and
a count of 113.28 met5 squares, 3.28 met4 squares and two landings of 36 cuts agree on
3.4603 ohm. With the shunt, the writer's 2.2440 ohm lies 1.5 % above the count of the two
metals in parallel, which leaves out the transfer through the vias.

``tclsh tests/all.tcl -file coil.test`` also extracts two 25 by 100 um bars 2 um apart in
Magic and compares each bar's capacitance to substrate with the writer's count.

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

The model has no substrate loss, so its Q is an upper bound. It counts squares along the
centre line, so it leaves out the current's shortcut at the octagon's corners. The voltage
along the winding is taken as even in length, not in inductance. Edges in the crossing
windows count as open to the substrate, though the crossing tracks partly shield them. Met4
and via4 follow met5's tc1 instead of the kit's 3.424e-3 and 1.77e-3.

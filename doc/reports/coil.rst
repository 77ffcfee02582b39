Coil model
==========

The VCO coil is a symmetric octagon of 3 whole turns, 420 um across the flats of its outer
edge, with 25 um met5 traces at 2 um spacing and met4 crossunders. Its pi model is the
library's own and is not measured. ``tclsh models/coil_model.tcl`` writes it to
``build/models/coil.spice`` and takes every geometry value as an option.

Model
-----

L comes from the current-sheet formula for an octagon. R_dc counts squares along the centre
line of each turn with Magic's nominal values from the kit's tech file (29 and 47 mohm/sq,
0.38 ohm a via4 cut). Each turn change swaps its crossing window for a 45 degree met5 jog and a
met4 crossunder of sqrt(2)(w + s) + w with a w by w via4 landing at each end. Each layer is
scaled by its kit res-corner parameter over nominal, and temperature by 1 + 3.5e-3 (T - 30).
The netlist does the same with expressions on the kit's parameters and tc1 at tnom = 30, so
you must include the kit's parameters_res file first.

Kuhn and Ibrahim's crowding term, 1 + (f/f_crit)^2 / 10, assumes the field mu0 I / (w + s) of
the inner turns of a dense spiral. Three turns around a 262 um opening see far less, so
``sizing::coil_r`` weights the term of each turn by the eddy loss that the cross-section field
gives it (0.050, 0.0035 and 0.085 of Kuhn's, outer turn first), and rolls it off as
1 / (1 + (f/f_sat)^2) with f_sat = 1.5 R_sh / (mu0 w). The filament script gives 1.42 to 1.67
for this constant over widths of 10 to 30 um and the met4 shunt from 0.9 to 1.4 GHz.
Unweighted, the term would be 4.6 at 948 MHz and 8.9 at 1396 MHz. The skin term is the slab
form for a trace whose own field reaches both faces (1.0002 at 948 MHz). Yue and Wong's form
(1.22, ``-skin yue``) assumes a return current under the trace, which the coil lacks.

Half the substrate capacitance from Magic's met5 area and perimeter coefficients (met4's under
a shunt) sits at each port. Only the outer and inner edges of the winding count as perimeter,
because Magic shields facing edges (two 25 um bars 2 um apart extract at 22.2 fF per 100 um,
against 21.6 fF counted this way). One capacitor between the ports holds the sidewall
coupling of each gap, weighted by the square of its voltage share (n - k)/n. A ladder
R2 || L2 in series with R_dc and L - L2 carries the frequency dependence, and R2 follows the
met5 corner and tc1.

Figures
-------

The default coil from ``sizing::coil_l 3 420 25 2`` (4.748 nH), ``sizing::coil_r 3 420 25 2 F
CORNER T`` and ``sizing::tank_rp`` in tclsh gives these figures (Q = wL / R_ac).

=================  =======  ==========  ==========  =====  ==========
corner             f (MHz)  R_dc (ohm)  R_ac (ohm)  Q      R_p (ohm)
=================  =======  ==========  ==========  =====  ==========
tt, nom, 27 C      948      4.039       4.455       6.35   179.5
tt, nom, 27 C      1396     4.039       4.694       8.87   369.5
ss, high, 85 C     948      5.667       6.020       4.70   132.9
ss, high, 85 C     1396     5.667       6.290       6.62   275.8
=================  =======  ==========  ==========  =====  ==========

At ss and 948 MHz, R_p is below the baseline of about 150 ohm and Q below the 7 of numtank
architecture, section VCO core. ``-shunt 1`` gives 4.056 ohm, Q 6.97 and 197.2 ohm there.

The winding's AC/DC ratio from ``python3 crosscheck/coil_filaments.py 3 420 25 2 R_SH T F``
(R_SH 0.028696 at tt and 0.040241 at ss, T = 1.26, the shunt as 0.017746 and 2.105) is
set against the skin and crowding terms of ``coil_r``.

=================  =======  ==========  ===========  ==========
case               f (MHz)  filaments   closed form  difference
=================  =======  ==========  ===========  ==========
tt                 948      1.1084      1.1095       +0.1 %
tt                 1396     1.1754      1.1724       -0.3 %
ss                 948      1.0653      1.0662       +0.1 %
ss                 1396     1.1159      1.1169       +0.1 %
met4 shunt, tt     948      1.2005      1.1879       -1.0 %
met4 shunt, tt     1396     1.2899      1.2471       -3.3 %
=================  =======  ==========  ===========  ==========

``tclsh models/coil_model.tcl`` fits R2 = 1.288 ohm and L2 = 0.149 nH, with a fit error of
0.000 % at 948 and 1396 MHz (the two points fix both) and 0.001 % at 1172 MHz, and it prints
311.7 fF at each port and 40.8 fF between them. In ngspice on the kit's headers (``tclsh
tests/all.tcl -file coil.test``), L, R_dc at tt and ss and Re(Z) at 948 MHz with the port
capacitance removed land within 0.01 % of the procedures. Tuned to zero phase at 948 MHz at
ss, the tank peaks at 138.0 ohm, 3.9 % above ``tank_rp``, which leaves out the series R. The
model has no substrate loss, so its Q is an upper bound. It also leaves out the met4 overlap
at the crossings (about 24 fF between the ports) and the octagon's corners, and met4 and via4
follow met5's tc1 instead of the kit's 3.424e-3 and 1.77e-3.

Core sizing
===========

The VCO core is a complementary cross-coupled pair on a 1:100 NMOS tail mirror, with a
four-unit switched MIM bank and a coupled PN varactor across the tank. It was sized at the
worst corner of each row: start-up and amplitude at ss in sub-band 4, and the Kvco floor and
the core current at ff. The sizes below replace the baseline of numtank architecture, sections
VCO core and Tuning.

Chosen design
-------------

================  ============================================================================
part              size
================  ============================================================================
coil              symmetric octagon, 3 whole turns, 410 um across, 25 um met5 at 2 um spacing,
                  met4 shunt under the winding (4.55 nH, 2.52 ohm at DC, nominal and 27 C)
NMOS pair         ``core_pair_n``, 10 fingers of 15/0.5 um per device (150 um)
PMOS pair         ``core_pair_p``, 20 fingers of 15/0.5 um per device (300 um)
tail mirror       unit nfet_g5v0d10v5 4/0.5 um, one in the reference and 100 in the tail
bank unit k       two cap_mim_m3_1 squares of 25.4, 24.9, 24.5 and 23.95 um (units 1 to 4),
                  a 400 um series switch (20 fingers of 20/0.5 um), two 5/0.5 um shunts from
                  the plates to vss, 114 kohm xhigh_po bias resistors to the inverted select,
                  and a two-inverter gate driver
varactor          two diode_pw2nd_05v5 of 84 by 84 um (7056 um2, 336 um perimeter), each
                  behind a 100 by 100 um cap_mim_m3_1 and biased from vctrl through a 1 kohm
                  high_po resistor (1.41 by 4.3 um)
================  ============================================================================

Each bank unit's shunts hold the capacitor plates at ground while its switch is on. Without
them the plates float at the tank's common mode, about 1.7 V, where the series switch has
little gate drive. The varactor's bias resistor is small, so that its inner node follows
vctrl with a time constant near 30 ns (1 kohm against about 27 pF) instead of several
microseconds. The junction is drawn as one square,
because with a long, thin junction the transient stopped at 0.1 V of forward bias on the
negative peaks at ``vctrl_lo`` (see Simulation notes).

Start-up and amplitude
----------------------

``signoff run signoff/vco.toml`` holds vco_core's schematic to the start-up rows. The
``startup`` bench starts the core three times at each corner, in sub-band 4 at mid-control, in
sub-band 4 at ``vctrl_lo`` and in sub-band 0 at mid-control. The supply, the 50 uA reference
and the band bits ramp together from 0 V over 10 ns. The settle time is the first time at
which the envelope reaches 90 % of its final value, counted from t = 0.

======  ===================  ===================  =============  ==============
corner  least amplitude (V)  longest settle (ns)  most idd (mA)  tail_vds_v (V)
======  ===================  ===================  =============  ==============
tt      1.576                28.2                 5.194          0.752
ss      0.873                53.0                 4.788          0.501
ff      2.298                19.3                 5.460          1.013
======  ===================  ===================  =============  ==============

The least amplitude and the longest settle come from the run at ``vctrl_lo`` at every corner,
which is the worst case. At ss that run gives 0.873 V and 53.0 ns, against 0.985 V and 46.9 ns
at mid-control. The amplitude meets the 0.7 V target of the study and the 0.6 V limit. The
most current is at ff in sub-band 4 at ``vctrl_lo`` and stays under 6 mA with the reference
included. The ``startup_mc`` bench gives 1.559 to 1.799 V (sigma 0.068 V) and 22.9 to 28.9 ns
(sigma 1.40 ns) over 40 mismatch samples at tt in sub-band 4 at mid-control.

The tail drain sits at 0.50 V at the DC point at ss. An ngspice operating point of the
schematic at ss in sub-band 4 at ``vctrl_lo`` gives the tail device a vdsat of 0.23 V there, so
it stays in saturation with 0.27 V to spare. No row holds this figure.

Start-up margin
---------------

The margin (g_mn + g_mp) R_p / 2 at ss is read from ``sizing::margin`` with the pair's gm from
an ngspice operating point. R_p is the effective value that the amplitude gives,
0.873 V pi / (4 x 4.510 mA) = 152.0 ohm at ss in sub-band 4 at ``vctrl_lo``, where 4.510 mA is
the supply current less the reference.

The full pair is ``sizing::margin ss 152.0 -itail 4.510e-3 -nfile cells/core_pair_n.spice
-pfile cells/core_pair_p.spice`` in tclsh, and the pair a third as wide is the same call with
``-narrow 1 -itail 3e-3``.

==============  ============  ============  ======
pair            g_mn (mS)     g_mp (mS)     margin
==============  ============  ============  ======
full            11.11         9.57          1.57
a third wide    4.61          4.05          0.66
==============  ============  ============  ======

The margin of 1.57 is below the baseline's 1.8 to 2.0. It was chosen from the settling row,
which is met with 47 ns to spare at ss, and from the Monte Carlo spread of 6 ns over 40
samples, because every added finger lowers the top of the band. A pair a third as wide cannot
carry 4.5 mA at ss above ground (``sizing::margin`` refuses it), and at the 3 mA that it can
carry its margin is 0.66, so it does not start. The narrow-pair fault will therefore be caught
once the core's layout exists.

Kvco and the band
-----------------

The ``band`` and ``kvco`` benches of ``signoff run signoff/vco.toml`` give these figures on the
schematic. Each transient starts from the operating point with 40 mA in the coil, so the swing
begins with outp equal to outn and the varactor's inner nodes at their DC bias. The frequency
comes from the rising zero crossings from 25 to 50 ns, and a run fails if the two halves of 20
to 50 ns differ by more than 0.3 % in frequency or 3 % in amplitude.

======  ==================  =========  ===================  ================  ==============
corner  band (MHz)          range (%)  least overlap (MHz)  least step (MHz)  Kvco (MHz/V)
======  ==================  =========  ===================  ================  ==============
tt      953.01 to 1377.28   36.41      47.44                57.16             29.41 to 63.29
ss      889.13 to 1308.01   38.13      44.22                56.67             32.25 to 69.03
ff      1016.26 to 1453.71  35.42      52.48                58.55             27.48 to 58.34
======  ==================  =========  ===================  ================  ==============

Kvco is least in sub-band 4 and greatest in sub-band 0. At ff in sub-band 4 it is 27.48 MHz/V,
above the 24 MHz/V target of the study and the 20 MHz/V limit. The FFT peak agrees with the
crossings within 0.028 % and the LC estimate within 2.54 % at every point. At tt in sub-band 4
at ``vctrl_lo`` the capacitance that the LC estimate takes from Im(Y)/w, 6202.9 fF at 950 MHz,
lies within 0.01 % of the sum of the schematic's devices at the same operating point
(``lc-sum-tt`` in tests/lc_sum.test): 256.3 fF of coil, 25.0 of load, 2468.7 of bank,
2909.7 of varactor and 544.0 of pairs.

At tt the five sub-bands cover 953.01 to 1377.28 MHz, which misses 5.01 MHz at the bottom of
948 to 1396 MHz and 18.72 MHz at the top. Their geometric centre is 1145.7 MHz against 1150.4
MHz. At ss the band moves down to 889.13 to 1308.01 MHz and misses the top by 87.99 MHz, and
at ff it moves up to 1016.26 to 1453.71 MHz and misses the bottom by 68.26 MHz. The stretch
rows ``band_low`` and ``band_high`` are therefore missed at every corner, by the small margins
above at tt. No corner lies wholly outside the band.

The sizing study (``tclsh sizing/study.tcl -jobs 8 -out build/study/base``) reads the same
points from the last 30 ns of 120 ns start-up runs, and its frequencies run up to 1.1 % higher
at ``vctrl_lo`` (899.0 against 889.13 MHz at ss in sub-band 4). In a start-up run the supply
ramp lifts the varactor's inner node through the coupling MIM, and at 120 ns it has not yet
returned to vctrl. The band bench's deck at ss with point 8 alone and a 150 ns transient reads
889.73 MHz from 10 to 30 ns, 889.13 MHz from 25 to 50 ns and 888.00 MHz from 130 to 150 ns, so
the bench's figure lies within 0.13 % of the settled one. The study's table is kept for the
comparison with the attempts below, which it also made.

======  ================  =========  ===================  ================  ============
corner  study band (MHz)  range (%)  least overlap (MHz)  least step (MHz)  Kvco (MHz/V)
======  ================  =========  ===================  ================  ============
tt      957.2 to 1379.1   36.1       43.5                 57.2              28.7 to 61.3
ss      899.0 to 1311.8   37.3       35.8                 56.8              30.0 to 65.0
ff      1017.6 to 1454.4  35.3       51.0                 58.6              27.2 to 57.4
======  ================  =========  ===================  ================  ============

Attempts
--------

Each lever was tried on the chosen design with ``sizing/study.tcl`` and one change, under the
name given (``-out build/study/NAME``). Amplitude and settle are for ss in sub-band 4 at
``vctrl_lo``, and a dash means that the run did not settle within 120 ns or did not finish.

===============  ================================  ================  ===============  ===================  =================
name             change                            tt band (MHz)     range at tt (%)  amplitude at ss (V)  settle at ss (ns)
===============  ================================  ================  ===============  ===================  =================
base             the chosen design                 957.2 to 1379.1   36.1             0.873                53.0
noshunt          coil without the met4 shunt       953.3 to 1394.5   37.6             \-                   \-
wide             coil traces 30 um wide            1032.0 to 1482.6  35.8             0.886                53.1
d450             coil 450 um across                878.7 to 1262.2   35.8             0.970                48.5
switch200        bank switches 200 um              958.1 to 1403.5   37.7             0.785                59.5
switch200_wider  switches 200 um, units 3 % wider  \- to 1403.4      \-               0.743                64.9
switch800        bank switches 800 um              956.8 to 1339.1   33.3             0.921                50.2
segments         switched varactor segment         992.9 to 1587.0   46.1             \-                   \-
===============  ================================  ================  ===============  ===================  =================

Lower-loss coil. The met4 shunt is what lets the core start at ss. Without it (``-coil "-turns
3 -outer 410 -width 25 -spacing 2 -shunt 0"``) sub-band 4 does not oscillate at ss at
``vctrl_lo`` and has not settled at mid-control after 120 ns. At tt its amplitude there falls
from 1.576 to 1.084 V. Wider traces lower L to 3.93 nH, which moves the band up by 74.8 MHz at
the bottom and 103.5 MHz at the top at tt, and buys 1.5 % of amplitude at ss. A 450 um coil
(5.35 nH) gains 11 % of amplitude but moves the band down by 78.5 to 116.9 MHz, and its run at
ff in sub-band 1 at ``vctrl_lo`` stopped on a time step too small. Both would need the bank and
the varactor scaled by 1/L to return to the band, so the 410 um, 25 um coil with the shunt was
kept.

Higher bank Con/Coff. Halving the switch width (``-map '{w=20 l=0.5 m=20} {w=20 l=0.5
m=10}'``) halves the off-state drain capacitance. The top of the band rises by 24.4 MHz at tt
and reaches 1403.5 MHz, and the range grows to 37.7 %. The on-state resistance doubles, so the
amplitude at ss falls to 0.785 V and settling grows to 59.5 ns. Making every unit 3 % wider as
well (``switch200_wider``, sides 26.16, 25.65, 25.24 and 24.67 um) moves the bottom down to
888.0 MHz at ss, but the run at tt in sub-band 4 at ``vctrl_lo`` stopped on a time step too
small, and the amplitude at ss falls to 0.743 V. Doubling the width lowers the top by 40.0 MHz.
The 400 um switch was kept, because it is the widest of the three that still leaves the top
near the band, and because the narrower switches bring the run at ``vctrl_lo`` closer to the
forward-bias failure of the Simulation notes.

Switched varactor segments. A second varactor of half the size, reached through a
transmission gate (``sizing/levers/varactor_segment.spice``) and closed by band2, raises Kvco
in sub-bands 3 and 4 by about 31 % and lets the main varactor shrink to 60 %, which lifts the
top of the band to 1587.0 MHz at tt. The segment's step splits the band between sub-bands 2
and 3 (an overlap of -35.9 MHz at tt), and the gate's resistance stops sub-bands 3 and 4 from
oscillating at ss at ``vctrl_lo``. The lever was not taken. It would need the bank retiled
around the segment and a gate whose resistance does not load the tank.

The first estimate of numtank architecture asked for a coil Q near 7 at 948 MHz at ss and a
Con/Coff near 5 for a 30 % range inside 948 to 1396 MHz. The chosen coil has Q 6.9 there
(``sizing::coil_r 3 410 25 2 948e6 high 85 -shunt 1`` gives 3.94 ohm), and the range is 35.4 %
or more at every corner, yet the band still shifts with the corner by about 7 % each way. The
whole band is therefore not reachable at ss and ff with any of the three levers alone.

Tail mirror and the ramped reference
------------------------------------

The reference current ramps from 0 to 50 uA with the supply, so the mirror gate starts at 0 V
and the reference must charge the tail's gate. The first tail unit of 8/1 um (``-corners ss -map``
on the two mirror lines, ``build/study/tail8x1``) gave a tail gate of 800 um2, and at ss
sub-band 4 had not settled after 120 ns at three of its four control points. At
``vctrl_hi``, the one that settled, it took 85.5 ns. The 4/0.5 um unit has the same W/L and a
quarter of the gate area, and sub-band 4 now settles in 53.0 ns or less at ss. The shorter
unit carries less current, because its output conductance is higher and its drain sits below
the reference's. At ss in sub-band 4 at ``vctrl_hi`` the supply current is 4.642 mA against
5.074 mA with the 8/1 um unit.

Simulation notes
----------------

With a junction of 7000 um2 and 3500 um perimeter, runs at ``vctrl_lo`` stopped on a time step
too small once the junction reached 0.1 V of forward bias on the negative peaks, with
ngspice's default options and with gear integration. The junction is now one square of 7056
um2 with 336 um of perimeter. The ``startup`` bench runs its three cases one after the other,
because three copies in one transient share its time step, and at tt the copy at
``vctrl_lo`` then stopped at 95 ns.

The option set was chosen from the study's 140 start-up runs at tt, ss, ff and the four
crossings below (``-corners "tt ss ff ss_cold ff_hot ss_low ff_high" -options OPTIONS``):

=============================================================  ============================
options                                                        runs stopped on a time step
=============================================================  ============================
``method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5``            3 of 140
``method=gear``                                                2 of 140
``reltol=1e-4``                                                1 of 140
none (trapezoidal, reltol 1e-3)                                0 of 140
=============================================================  ============================

Every bench and the study therefore run with ngspice's defaults. Trapezoidal steps at the
default tolerance agree with ``reltol=1e-4`` within 0.12 % in frequency and 0.1 % in amplitude,
while gear reads the band up to 0.7 % lower, because its damping also bends the frequency.
Forward bias on the negative peaks still occurs at ``vctrl_lo``, so the extracted core must be
checked for the same failure.

Crossings
---------

``make crossings`` runs the study at the crossings of the specification's ranges outside CI:
ss transistors cold (``ss_cold``: high R and C, -40 C, 3.0 V), ff transistors hot at the low
supply (``ff_hot``: low R and C, 85 C, 3.0 V), and passives against transistors (``ss_low``:
ss with low R and C at 85 C and 3.0 V; ``ff_high``: ff with high R and C at -40 C and 3.6 V).

========  ================  =========  ===================  ================  ===================  ===================  =================
crossing  band (MHz)        range (%)  least overlap (MHz)  least step (MHz)  least amplitude (V)  longest settle (ns)  most current (mA)
========  ================  =========  ===================  ================  ===================  ===================  =================
ss_cold   919.5 to 1325.0   36.1       30.0                 56.2              1.544                32.0                 4.754
ff_hot    1006.3 to 1425.3  34.5       46.7                 57.1              1.571                29.5                 5.014
ss_low    959.6 to 1331.4   32.5       51.9                 50.5              1.427                36.3                 4.715
ff_high   964.7 to 1444.7   39.8       28.8                 64.7              1.889                21.7                 5.748
========  ================  =========  ===================  ================  ===================  ===================  =================

All 80 runs finished and every start-up, tuning and current row holds at every crossing. Kvco
lies between 23.1 MHz/V (``ff_high``, sub-band 4) and 68.9 MHz/V (``ff_hot``, sub-band 0). The
thinnest margins are all at ``ff_high``: the overlap of 28.8 MHz, the current of 5.748 mA and
the Kvco of 23.1 MHz/V, which is under the study's 24 MHz/V target but above the 20 MHz/V limit.
The crossings are not held in CI, and their frequencies come from the study's start-up runs
(see above). The amplitude and settle columns cover sub-bands 0 and 4.

What is left
------------

The core has no layout, so every row is held on the schematic only, and the narrow-pair and
open-band-gate faults wait for the layout. The Verilog-A model, and with it the
``model_agreement`` row, is not built. The bank unit's Con/Coff and Q are not yet compared with
the hand formula, because the bank cells are not built.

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

=======  ===================  ==================  =============  ===============
corner   least amplitude (V)  longest settle (ns)  most idd (mA)  tail_vds_v (V)
=======  ===================  ==================  =============  ===============
tt       1.566                28.6                5.204          0.752
ss       0.867                54.0                4.790          0.501
ff       2.294                19.5                5.462          1.013
=======  ===================  ==================  =============  ===============

The least amplitude and the longest settle come from the run at ``vctrl_lo`` at every corner,
which is the worst case. At ss that run gives 0.867 V and 54.0 ns, against 0.978 V and 47.5 ns
at mid-control. The amplitude meets the 0.7 V target of the study and the 0.6 V limit. The
most current is at ff in sub-band 4 at ``vctrl_lo`` and stays under 6 mA with the reference
included. The ``startup_mc`` bench gives 1.548 to 1.788 V (sigma 0.068 V) and 23.1 to 29.1 ns
(sigma 1.46 ns) over 40 mismatch samples at tt in sub-band 4 at mid-control.

The tail drain sits at 0.50 V at the DC point at ss. An ngspice operating point of the
schematic at ss in sub-band 4 at ``vctrl_lo`` gives the tail device a vdsat of 0.23 V there, so
it stays in saturation with 0.27 V to spare. No row holds this figure.

Start-up margin
---------------

The margin (g_mn + g_mp) R_p / 2 at ss is read from ``sizing::margin`` with the pair's gm from
an ngspice operating point. R_p is the effective value that the amplitude gives,
0.867 V pi / (4 x 4.516 mA) = 150.8 ohm at ss in sub-band 4 at ``vctrl_lo``, where 4.516 mA is
the supply current less the reference.

====================================================  =======  =======  ======
call (tclsh, sourcing sizing/margin.tcl)              g_mn     g_mp     margin
====================================================  =======  =======  ======
``sizing::margin ss 150.8 -itail 4.516e-3 -nfile      11.12    9.57     1.56
cells/core_pair_n.spice -pfile cells/core_pair_p.spice``  mS       mS
the same with ``-narrow 1 -itail 3e-3``               4.61     4.05     0.65
====================================================  =======  =======  ======

The margin of 1.56 is below the baseline's 1.8 to 2.0. It was chosen from the settling row,
which is met with 46 ns to spare at ss, and from the Monte Carlo spread of 6 ns over 40
samples, because every added finger lowers the top of the band. A pair a third as wide cannot
carry 4.5 mA at ss above ground (``sizing::margin`` refuses it), and at the 3 mA that it can
carry its margin is 0.65, so it does not start. The narrow-pair fault will therefore be caught
once the core's layout exists.

Kvco and the band
-----------------

The ``band`` and ``kvco`` benches of ``signoff run signoff/vco.toml`` give these figures on the
schematic. Each transient starts from the operating point with 40 mA in the coil, so the swing
begins with outp equal to outn and the varactor's inner nodes at their DC bias. The frequency
comes from the rising zero crossings from 25 to 50 ns, and a run fails if the two halves of 20
to 50 ns differ by more than 0.3 % in frequency or 3 % in amplitude.

=======  ==================  =========  ==================  ===============  ===============
corner   band (MHz)          range (%)  least overlap (MHz)  least step (MHz)  Kvco (MHz/V)
=======  ==================  =========  ==================  ===============  ===============
tt       949.70 to 1373.92   36.51      47.05               57.17            29.11 to 63.34
ss       886.34 to 1302.83   38.05      43.74               56.02            31.86 to 69.68
ff       1013.91 to 1453.00  35.60      52.19               58.67            27.42 to 58.60
=======  ==================  =========  ==================  ===============  ===============

Kvco is least in sub-band 4 and greatest in sub-band 0. At ff in sub-band 4 it is 27.42 MHz/V,
above the 24 MHz/V target of the study and the 20 MHz/V limit. The FFT peak agrees with the
crossings within 0.027 % and the LC estimate within 2.63 % at every point.

At tt the five sub-bands cover 949.70 to 1373.92 MHz, which misses 1.70 MHz at the bottom of
948 to 1396 MHz and 22.08 MHz at the top. Their geometric centre is 1142.3 MHz against 1150.4
MHz. At ss the band moves down to 886.34 to 1302.83 MHz and misses the top by 93.17 MHz, and
at ff it moves up to 1013.91 to 1453.00 MHz and misses the bottom by 65.91 MHz. The stretch
rows ``band_low`` and ``band_high`` are therefore missed at every corner, by the small margins
above at tt. No corner lies wholly outside the band.

The sizing study (``tclsh sizing/study.tcl -jobs 8 -out build/study/base``) reads the same
points from the last 30 ns of 120 ns start-up runs, and its frequencies run up to 1.1 % higher
at ``vctrl_lo`` (896.1 against 886.34 MHz at ss in sub-band 4). In a start-up run the supply
ramp lifts the varactor's inner node through the coupling MIM, and at 120 ns it has not yet
returned to vctrl. The band bench at ss with point 8 alone and a 150 ns transient reads 886.93
MHz from 10 to 30 ns and 885.25 MHz from 130 to 150 ns, so the bench's figure lies within 0.12
% of the settled one.

=======  ==================  =========  ==================  ===============  ===============
corner   study band (MHz)    range (%)  least overlap (MHz)  least step (MHz)  Kvco (MHz/V)
=======  ==================  =========  ==================  ===============  ===============
tt       953.8 to 1375.7     36.2       43.2                57.3             28.4 to 61.9
ss       896.1 to 1306.6     37.3       35.5                56.1             29.5 to 67.3
ff       1015.3 to 1453.7    35.5       50.6                58.7             27.1 to 57.7
=======  ==================  =========  ==================  ===============  ===============

Attempts
--------

Each lever was tried on the chosen design with ``sizing/study.tcl`` and one change, under the
name given (``-out build/study/NAME``). Amplitude and settle are for ss in sub-band 4 at
``vctrl_lo``, and a dash means that the run did not settle within 120 ns.

==========  ========================================  =========  ========  =========  =========
name        change                                    tt band    range at  amplitude  settle at
                                                      (MHz)      tt (%)    at ss (V)  ss (ns)
==========  ========================================  =========  ========  =========  =========
base        the chosen design                         953.8 to   36.2      0.867      54.0
                                                      1375.7
noshunt     coil without the met4 shunt               949.9 to   37.7      \-         \-
                                                      1390.5
wide        coil traces 30 um wide                    1027.8 to  36.0      0.878      54.0
                                                      1479.6
d450        coil 450 um across                        876.1 to   35.9      0.965      49.2
                                                      1259.3
switch200   bank switches 200 um                      954.7 to   37.8      0.779      60.3
                                                      1400.4
switch800   bank switches 800 um                      953.4 to   33.4      0.915      51.3
                                                      1336.0
segments    half a varactor more, switched in for     989.0 to   46.4      \-         \-
            sub-bands 3 and 4 through a               1587.2
            transmission gate
==========  ========================================  =========  ========  =========  =========

Lower-loss coil. The met4 shunt is what lets the core start at ss. Without it (``-coil "-turns
3 -outer 410 -width 25 -spacing 2 -shunt 0"``) sub-band 4 does not oscillate at ss at
``vctrl_lo`` and has not settled at mid-control after 120 ns. At tt its amplitude there falls
from 1.566 to 1.078 V. Wider traces lower L to 3.93 nH, which moves the band up by 74 MHz at
the bottom and 104 MHz at the top at tt, and buys 1 % of amplitude at ss. A 450 um coil
(5.35 nH) gains 11 % of amplitude but moves the band down by 78 to 116 MHz, and its run at ss in sub-band 0 at ``vctrl_lo`` stopped on a time
step too small. Both would need the bank and the varactor scaled by 1/L to return to the band,
so the 410 um, 25 um coil with the shunt was kept.

Higher bank Con/Coff. Halving the switch width (``-map '{w=20 l=0.5 m=20} {w=20 l=0.5
m=10}'``) halves the off-state drain capacitance. The top of the band rises by 24.7 MHz at
tt and reaches 1400.4 MHz, and the range grows to 37.8 %. The on-state resistance doubles,
so the amplitude at ss falls to 0.779 V and settling grows to 60.3 ns, and one run (tt,
sub-band 1, ``vctrl_lo``) stopped on a time step too small. Doubling the width lowers the top by
39.7 MHz. The 400 um switch was kept as the middle of the three; a width near 300 um is the
next step once the tuning benches can judge the band.

Switched varactor segments. A second varactor of half the size, reached through a
transmission gate (``sizing/levers/varactor_segment.spice``) and closed by band2, raises Kvco
in sub-bands 3 and 4 by about 30 % and lets the main varactor shrink to 60 %, which lifts the
top of the band to 1587.2 MHz at tt. The segment's step splits the band between sub-bands 2
and 3 (an overlap of -37.5 MHz at tt), and the gate's resistance stops sub-band 4 from
oscillating at ss at ``vctrl_lo``. The lever was not taken. It would need the bank retiled
around the segment and a gate whose resistance does not load the tank.

The first estimate of numtank architecture asked for a coil Q near 7 at 948 MHz at ss and a
Con/Coff near 5 for a 30 % range inside 948 to 1396 MHz. The chosen coil has Q 6.9 there
(``sizing::coil_r 3 410 25 2 948e6 high 85 -shunt 1`` gives 3.94 ohm), and the range is 35.5 %
or more at every corner, yet the band still shifts with the corner by about 6 % each way. The
whole band is therefore not reachable at ss and ff with any of the three levers alone.

Tail mirror and the ramped reference
------------------------------------

The reference current ramps from 0 to 50 uA with the supply, so the mirror gate starts at 0 V
and the reference must charge the tail's gate. The first tail unit of 8/1 um (``-corners ss -map``
on the two mirror lines, ``build/study/tail8x1``) gave a tail gate of 800 um2, and at ss
sub-band 4 had not settled after 120 ns at three of its four control points. At
``vctrl_hi``, the one that settled, it took 86.2 ns. The 4/0.5 um unit has the same W/L and a
quarter of the gate area, and sub-band 4 now settles in 54.0 ns or less at ss. The shorter
unit carries less current, because its output conductance is higher and its drain sits below
the reference's. At ss in sub-band 4 at ``vctrl_hi`` the supply current is 4.643 mA against
5.081 mA with the 8/1 um unit.

Simulation notes
----------------

Every run uses ``method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5``, from ``[spice]`` options
in signoff/vco.toml and from the study's decks. With a junction of 7000 um2 and 3500 um
perimeter, runs at ``vctrl_lo`` stopped on a time step too small once the junction reached
0.1 V of forward bias, with default options and with these. The square junction passes all 60
study runs and every signoff run. With it, the trapezoidal default with default tolerances also
passes ``startup`` at tt and ff, and reads 0.6 % more amplitude (1.576 against 1.566 V at tt),
so gear's damping errs on the low side. The ``startup`` bench runs its three cases one after the
other, because three copies in one transient share its time step, and at tt the copy at
``vctrl_lo`` then stopped at 95 ns. Forward bias on the negative peaks still occurs at
``vctrl_lo``, and three of the attempts above lost a run to it, so the extracted core must
be checked for the same failure.

What is left
------------

The core has no layout, so every row is held on the schematic only, and the narrow-pair and
open-band-gate faults wait for the layout. The Verilog-A model, and with it the
``model_agreement`` row, is not built. The bank unit's Con/Coff and Q are not yet compared with
the hand formula, because the bank cells are not built. The comparison of the LC estimate's
capacitance with a device sum from the schematic run is not done.

Core sizing
===========

The VCO core is a complementary cross-coupled pair on a 1:100 NMOS tail mirror, with a
four-unit switched MIM bank and a coupled PN varactor across the tank. It was sized at the
worst corner of each row: start-up and amplitude at ss in sub-band 4, and the Kvco floor and
the core current at ff. The sizes below replace the baseline of numtank architecture, sections
VCO core and Tuning. This report gives you the figures behind each choice and the command that
made each of them, so that you can repeat any of them.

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
varactor          two units, one on each tank node, each a comb of 62 diode_pw2nd_05v5 stripes
                  of 1.5 by 48 um (4464 um2 and 6138 um of perimeter a unit) behind a
                  150 by 149.31 um cap_mim_m3_1, biased from vctrl through a high_po
                  resistor of 1.41 by 1.0 um (508.2 ohm at tt, 582.2 at ss, 434.4 at ff)
================  ============================================================================

Each bank unit's shunts hold the capacitor plates at ground while its switch is on. Without
them the plates float at the tank's common mode, about 1.7 V, where the series switch has
little gate drive. The varactor's bias resistor is small, so that its inner node follows
vctrl with a time constant near 26 ns instead of several microseconds. The resistor charges
the MIM with its wiring (46.8 pF) and the 4.7 pF behind it in parallel, about 51 pF in all at
tt and mid-control. Its 1.0 um length comes from section Varactor budget, and its values in
the table are those that ``varactor_ac`` of ``signoff run signoff/bank.toml`` reads. The
junction is drawn as stripes with P+ tap beside each, because the p-well under a solid
junction puts tens of ohms in the anode path (section Varactor budget). Where the stripes'
sidewall stops ngspice, the core runs on a stand-in for it (section Simulation notes).

The sizing study
----------------

You run the sizing study from the project's root with ``tclsh sizing/study.tcl``. It starts the
core in each of the five sub-bands at four control voltages, at every corner that you give with
``-corners`` (tt, ss and ff by default), and prints the frequency, amplitude, settle time and
supply current of each run and the band, Kvco and start-up figures of each corner. Three runs go
side by side with ``-jobs 3``, each on one ngspice thread.

Every deck is built from the ``startup`` bench. The study keeps the bench's lines before
``.control``, so the ramp, the reference, the divider load and the kick are the bench's own, and
it takes the bench's transient (``tran 20p 300n``) and its supply-current window (280 to 300 ns).
The bits of the sub-band are tied to the bench's band node and the others to ground, and the
control voltage is set with ``alter`` on the bench's control source. Each run measures the
control voltage it ran at, and Kvco is taken over those two measured voltages. The mid-control
points lie the Kvco bench's ``step`` (0.1 V) below and above ``vctrl_mid``.

The bench parameters (``vctrl_lo``, ``vctrl_mid``, ``vctrl_hi``, ``iref``, ``cload``, ``ramp``
and ``kick``) are read from the locked specification's corner table. The crossings are not in that
table, so each takes the parameters of the locked corner with the same supply.

=====================================  ===================  =============================
corner                                 parameters of        control voltages (V)
=====================================  ===================  =============================
tt                                     tt                   0.3, 1.55, 1.75, 3.0
ss, ss_cold, ff_hot, ss_low            ss                   0.3, 1.4, 1.6, 2.7
ff, ff_high                            ff                   0.3, 1.7, 1.9, 3.3
=====================================  ===================  =============================

A run fails when ngspice exits with an error or passes the time-out (``-timeout``, 1800 s), when
any line of its log, the first included, reports an error, when it leaves no wave file, or when
one of its figures cannot be read. The study prints the whole table first and then exits with
status 1. A run whose envelope has not settled still counts as measured, with the run's length
(300 ns) as its settle time.

Start-up and amplitude
----------------------

These figures come from ``tclsh sizing/study.tcl -jobs 3 -out build/study/base``. All 60 runs gave
figures, and the envelope measurement found every one of them settled. The amplitude and the
settle time cover sub-bands 0 and 4 at all four control voltages, and the current covers all 20
runs of a corner.

======  ===================  ===================  =============
corner  least amplitude (V)  longest settle (ns)  most idd (mA)
======  ===================  ===================  =============
tt      1.548                28.1                 5.107
ss      0.838                52.5                 4.669
ff      2.286                19.3                 5.416
======  ===================  ===================  =============

The least amplitude and the longest settle come from sub-band 4 at ``vctrl_lo`` at every corner.
At ss that run gives 0.838 V and 52.5 ns, against 0.953 V and 46.9 ns at 1.4 V. These are the
figures that ``signoff run signoff/vco.toml`` gives for the same run of the ``startup`` bench at
ss. The amplitude meets the 0.7 V target of the study and the 0.6 V limit, and the most current
(ff, sub-band 4 at ``vctrl_lo``) stays under 6 mA with the reference included. The runs last
300 ns, because the supply ramp lifts the varactor's inner nodes through their MIMs, and the
amplitude falls with them as they discharge through the bias resistors.

Over 40 mismatch samples at tt in sub-band 4 at mid-control, the ``startup_mc`` bench of the same
``signoff run`` gives 1.540 to 1.783 V (sigma 0.068 V) and 22.9 to 28.9 ns (sigma 1.39 ns). The
figures since the bank moved into its cells are in section Bank and varactor cells.

The tail drain sits at 0.501 V at the DC point at ss in sub-band 4 at ``vctrl_lo``, where
``sizing::core_margin ss`` gives the tail device a vdsat of 0.232 V. The tail therefore stays in
saturation with 0.27 V to spare. No row holds this figure.

Start-up margin
---------------

You get the start-up margin of the whole core from ``sizing::core_margin CORNER`` in tclsh, after
``source sizing/core_margin.tcl``. It takes the core's operating point in sub-band 4 at
``vctrl_lo`` and reads Re(Y) across outp and outn at the resonance. With
g_m = (g_mn + g_mp) / 2 and g_ds = (g_dsn + g_dsp) / 2 summed over each device's fingers,
Re(Y) = 1/R_p + g_ds - g_m, which gives the tank's own R_p. The margin is
g_m / (1/R_p + g_ds), so the pairs' output conductance loads the tank, and the core starts
exactly when the margin is above 1.

======  ======  =========  ======  =======  =====  =========  ======  ===============
corner  f       Re(Y)      g_m     g_ds     R_p    tail       margin  margin without
        (MHz)   (mS)       (mS)    (mS)     (ohm)  (mA)               g_ds
======  ======  =========  ======  =======  =====  =========  ======  ===============
tt      950.0   -6.927     12.099  0.492    213.7  4.571      2.339   2.585
ss      888.0   -2.891     10.029  0.413    148.7  4.147      1.405   1.491
ff      1023.6  -11.630    15.218  0.599    334.7  4.969      4.242   5.093
======  ======  =========  ======  =======  =====  =========  ======  ===============

The pair procedure gives the same margin at ss. ``sizing::margin ss 148.7 -itail 4.147e-3 -nfile
cells/core_pair_n.spice -pfile cells/core_pair_p.spice`` biases the pair cells alone with an ideal
tail, and the pair a third as wide is the same call with ``-narrow 1 -itail 3e-3``.

=============  =========  =========  ==========  ==========  ======  ===================
pair           g_mn (mS)  g_mp (mS)  g_dsn (mS)  g_dsp (mS)  margin  margin without g_ds
=============  =========  =========  ==========  ==========  ======  ===================
full           10.78      9.28       0.431       0.394       1.405   1.491
a third wide   4.61       4.05       0.222       0.234       0.623   0.644
=============  =========  =========  ==========  ==========  ======  ===================

The margin of 1.405 at ss is below the baseline's 1.8 to 2.0. It was chosen from the settling row,
which is met with 47.5 ns to spare at ss, and from the Monte Carlo spread of 6 ns over 40 samples,
because every added finger lowers the top of the band. An earlier margin of 1.57 left out the
output conductance and took R_p as 152.0 ohm from the amplitude, which already holds the pairs'
large-signal loss. A pair a third as wide cannot carry the core's 4.15 mA at ss above ground
(``sizing::margin`` refuses it), and at the 3 mA that it can carry its margin is 0.62, so it does
not start. The narrow-pair fault is therefore caught on the laid-out core (section What is left).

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

The sizing study reads the same points from the last 30 ns of its 300 ns start-up runs
(``tclsh sizing/study.tcl -jobs 3 -out build/study/base``). Its band edges lie within 0.35 % of
the band bench's, and its Kvco is 0.4 to 2.4 % higher. Note that the study's runs start from the
supply ramp and the bench's from the operating point with a preset coil current.

======  ================  =========  ===================  ================  ============
corner  study band (MHz)  range (%)  least overlap (MHz)  least step (MHz)  Kvco (MHz/V)
======  ================  =========  ===================  ================  ============
tt      949.7 to 1376.3   36.7       50.5                 57.1              30.1 to 64.3
ss      888.1 to 1305.9   38.1       45.4                 56.4              32.4 to 70.3
ff      1014.1 to 1453.7  35.6       54.4                 58.6              27.8 to 58.6
======  ================  =========  ===================  ================  ============

Attempts
--------

Each lever was tried on the chosen design with one change, with
``tclsh sizing/study.tcl -jobs 2 -out build/study/NAME`` and the option given below. The amplitude
and the settle time are for ss in sub-band 4 at ``vctrl_lo``. A dash means that the run gave no
figure, and the last column lists the runs that stopped on a time step too small. The study
exits with status 1 for each lever with such a run.

===============  ================================  ================  =========  =========  ========  =========================
name             change                            tt band (MHz)     range at   amplitude  settle    runs stopped (all at
                                                                     tt (%)     at ss (V)  at ss     ``vctrl_lo``)
                                                                                           (ns)
===============  ================================  ================  =========  =========  ========  =========================
base             the chosen design                 949.7 to 1376.3   36.7       0.838      52.5      none
noshunt          coil without the met4 shunt       \- to 1391.4      \-         \-         \-        tt sub-band 3
wide             coil traces 30 um wide            1023.9 to 1479.7  36.4       0.851      52.6      none
d450             coil 450 um across                871.9 to 1259.7   36.4       0.932      48.0      ss and ff sub-band 1
switch200        bank switches 200 um              950.6 to 1400.3   38.3       0.754      58.9      ss sub-band 1
switch200_wider  switches 200 um, units 3 % wider  \- to 1400.3      \-         0.713      64.2      tt sub-band 4, ss
                                                                                                     sub-band 1
switch800        bank switches 800 um              949.3 to 1336.9   33.9       0.883      49.7      ss sub-band 1
===============  ================================  ================  =========  =========  ========  =========================

Lower-loss coil. The met4 shunt is what lets the core start at ss. Without it (``-coil "-turns 3
-outer 410 -width 25 -spacing 2 -shunt 0"``) sub-band 4 at ss does not start at ``vctrl_lo``,
where 0.010 V is left after 300 ns, and reaches only 0.462 V after 118 ns at 1.4 V. At tt its
amplitude at ``vctrl_lo`` falls from 1.548 to 1.060 V. Wider traces (``-coil "-turns 3 -outer
410 -width 30 -spacing 2 -shunt 1"``) lower L from 4.55 to 3.93 nH, which moves the band up by
74.2 MHz at the bottom and 103.4 MHz at the top at tt, and buys 1.6 % of amplitude at ss. A
450 um coil (``-outer 450``, 5.35 nH) gains 11 % of amplitude but moves the band down by 77.8 to
116.6 MHz. Both would need the bank and the varactor scaled by 1/L to return to the band, so the
410 um, 25 um coil with the shunt was kept. These runs gave the coil model of that time, which
took ``-outer`` as the diameter across the flats. The model writer now takes the generator's
options, so the same coils are ``-style symmetric -turns 3 -radius 205`` (or ``-radius 225``) with
the width, spacing and shunt as above.

Higher bank Con/Coff. Halving the switch width (``-map '{w=20 l=0.5 m=20} {w=20 l=0.5 m=10}'``)
halves the off-state drain capacitance. The top of the band rises by 24.0 MHz at tt and reaches
1400.3 MHz, and the range grows to 38.3 %. The on-state resistance doubles, so the amplitude at
ss falls to 0.754 V and settling grows to 58.9 ns. Making every unit 3 % wider as well
(``switch200_wider``, with ``side=25.4 side=26.16 side=24.9 side=25.65 side=24.5 side=25.24
side=23.95 side=24.67`` added to the map) moves the bottom at ss from 888.1 down to 877.7 MHz,
but the amplitude at ss falls to 0.713 V and the run at tt in sub-band 4 at ``vctrl_lo``
stopped. Doubling the width (``m=40``) lowers the top by 39.4 MHz. The 400 um switch was kept,
because it is the widest of the three that still leaves the top near the band, and because it
is the only one of the three whose runs all finished.

Switched varactor segments. A second varactor of half the size, reached through a transmission
gate (``sizing/levers/varactor_segment.spice``) and closed by band2, raises Kvco in sub-bands 3
and 4 by about 31 % and lets the main varactor shrink to 60 %, which lifts the top of the band
to 1587.0 MHz at tt (range 46.1 %, from 992.9 MHz). The segment's step splits the band between
sub-bands 2 and 3 (an overlap of -35.9 MHz at tt), and the gate's resistance stops sub-bands 3
and 4 from oscillating at ss at ``vctrl_lo``. The lever was not taken. It would need the bank
retiled around the segment and a gate whose resistance does not load the tank. These figures
come from the study before it built its decks from the ``startup`` bench, with 120 ns runs, and
they were not repeated.

The first estimate of numtank architecture asked for a coil Q near 7 at 948 MHz at ss and a
Con/Coff near 5 for a 30 % range inside 948 to 1396 MHz. The chosen coil has Q 6.9 there
(``sizing::coil_r 3 410 25 2 948e6 high 85 -shunt 1`` gives 3.94 ohm), and the range is 35.4 %
or more at every corner, yet the band still shifts with the corner by about 7 % each way. The
whole band is therefore not reachable at ss and ff with any of the three levers alone.

Tail mirror and the ramped reference
------------------------------------

The reference current ramps from 0 to 50 uA with the supply, so the mirror gate starts at 0 V
and the reference must charge the tail's gate. The first tail unit of 8/1 um gave a tail gate
of 800 um2, and at ss sub-band 4 had not settled after 120 ns at three of its four control
points. At ``vctrl_hi``, the one that settled, it took 85.5 ns. The 4/0.5 um unit has the same
W/L and a quarter of the gate area, and sub-band 4 now settles in 52.5 ns or less at ss. These
figures of the 8/1 um unit come from the study before it built its decks from the ``startup``
bench (120 ns runs, ``-corners ss -map`` on the two mirror lines, ``build/study/tail8x1``), and
they were not repeated.

Bank and varactor cells
-----------------------

The bank and the varactor now come from their own cells (``switch_unit_1`` to ``switch_unit_4``,
``bank``, ``varactor_unit``, ``varactor_bank``, and ``tail_mirror`` for the tail), which
``cells/vco_core.spice`` includes. The drawing changed the schematic in two ways. Every switch,
shunt and driver device carries the junction areas and perimeters of its drawn strips, and each
switch row ends in two dummies of 20/0.5 um whose gate and outer strip sit on vss and whose inner
strip is plate a (the row has 11 strips on a and 10 on b). The tail mirror gained its six
dummies and drawn areas in the same way. The table compares ``signoff run signoff/vco.toml``
before the change (the schematic with its own bank subcircuits) and after it.

=========================================  ========================  ========================
figure                                     before                    after
=========================================  ========================  ========================
band at tt (MHz)                           953.01 to 1377.28         953.20 to 1360.46
tuning range tt, ss, ff (%)                36.41, 38.13, 35.42       35.21, 36.82, 34.38
least overlap, least step (MHz)            44.22, 56.67              45.98, 54.41
Kvco over all corners (MHz/V)              27.48 to 69.03            27.48 to 66.31
least amplitude (V, ss, sub-band 4 lo)     0.838                     0.839
longest settle (ns, ss, sub-band 4 lo)     52.5                      40.0
most core current (mA, ff)                 5.416                     5.427
startup_mc over 40 samples                 1.540 to 1.783 V,         1.545 to 1.785 V,
                                           22.9 to 28.9 ns           21.5 to 22.6 ns
=========================================  ========================  ========================

Both columns hold the solid varactor junction that the comb units replaced, and the rows with
the comb units placed are in section Varactor budget. The drawn off-state junctions lower the
top of the band by 1.2 % at tt, and every row still holds. The settle time fell because the
units are no longer symmetric between outp and outn, so the supply ramp itself starts the
oscillation with a larger differential step than the kick. In a copy of the ss deck with one end dummy moved from plate a to plate b the settle
time is 43.2 ns, so the unequal plates account for part of the change. The start-up rows are
therefore held with the drawn asymmetry, and the kick alone is no longer the worst start.

The varactor's bias resistors also load the tank. At tt and mid-control ``varactor_ac`` of
``signoff run signoff/bank.toml`` reads Q 19.49 at 4.298 pF and 1172 MHz on the unit's
capacitance-only extraction, with each anode tied to vss. That is about 616 ohm from each tank
node to ground, or 1.23 kohm across the tank, close to the bias resistor itself because the MIM
is about ten times the capacitance behind it. Against the core's own R_p of 148.7 ohm at ss,
the bias resistors carry about 12 % of the tank's loss. The figures at every corner are in Bank
datasheet, section varactor_unit.

``tank::varactor_formula`` (``sizing/tank_formula.tcl``) gives Q and Cmax/Cmin within 0.054 %
at every corner. It sums the 62 junctions and takes the unit's extracted wiring, 906.22 fF
from the MIM's bottom plate to vss, 1896.43 fF across the MIM and 19.05 fF across the whole
unit. With C_inner the junctions, the resistor and the wiring behind the MIM, C_m the MIM with
the wiring across it, C_s their series value and C_out the wiring across the unit,
Q = w R_b C_inner^2 (C_s + C_out) / C_s^2.

Varactor budget
---------------

Each varactor junction's anode is the p-well, which Magic's "rc" extraction gives 4.4 kohm/sq,
so a junction that holds its anode path under the 0.5 ohm budget must be drawn as N+ stripes
with contacted P+ tap beside each. Two procedures draw them. ``numtank::striped_junction`` puts
short stripes in a closed grid of tap, and ``numtank::comb_junction`` puts long stripes between
tap strips, each contacted along its length to a metal 1 finger. The stripes bring fixed
capacitance behind the coupling MIM in two ways. The kit's sidewall is 36.0 aF per um of
perimeter at tt with a grading of 0.0009, so it does not tune, and the tap metal beside every
stripe couples the cathode to vss. Arrays were drawn with the procedures, written to GDS and
extracted by Magic with "c" for the cathode's capacitance to vss, with a MIM over the array,
and with "rc" for the anode path that ``checks/anode_path.tcl`` reads. Each figure
is given per um2 of junction, so that it scales with the area A. The last row is the solid
junction, tapped only at its ring, that the comb units replaced.

==================  ==========  ==========  ==========  ===============  ============  ===========
stripes (um)        perimeter   tap metal   sidewall    anode path,      A for 0.5     fixed at
                    (um/um2)    and MIM     (aF/um2)    Magic and hand   ohm (um2)     that A, a
                                (aF/um2)                (ohm um2)                      unit (pF)
==================  ==========  ==========  ==========  ===============  ============  ===========
grid, 1.0 by 5      2.40        155.5       86.4        1473, 1588       3180          0.77
grid, 1.5 by 5      1.73        129.5       62.3        2088, 2595       5190          1.00
grid, 1.5 by 8      1.58        99.8        57.0        3327, 3958       7920          1.24
grid, 2.0 by 12     1.17        73.5        42.0        5332, 6771       13540         1.56
comb, 1.0 by 40     2.05        266.7       73.8        1476, \-         2950          1.00
comb, 1.3 by 40     1.59        196.5       57.2        2028, \-         4056          1.03
comb, 1.5 by 40     1.38        167.5       49.8        2444, \-         4890          1.06
solid, 84 by 84     0.048       16.6        1.7         48.8 and 67.6    \-            0.129
                                                        ohm at 7056
==================  ==========  ==========  ==========  ===============  ============  ===========

The grid arrays were read with their metal 1 frame tied to vss along its whole length, and their
path was also counted by hand from the tech file's sheet and contact values. The 1.0 by 5 um
grid has 1.5 um metal 1 bars, the others 0.5 um (1.5 by 8 and 2.0 by 12) or the procedure's
defaults (1.5 by 5). A frame fed from one end instead of tied along its length adds about
0.6 ohm, and Magic's figure per um2 grows with the array (1297, 1531 and 2088 ohm um2 for 16,
64 and 1197 stripes of 1.5 by 5 um), so each drawn unit must be read again. The comb arrays
hold 100, 77 and 67 stripes (4000 to 4020 um2) with the procedure's 0.29 um fingers. Their
tap metal was read with a 3 um anode bus and the MIM's bottom plate tied to the cathode bus,
and their path with the anode bus drawn 60 um tall and fed at its centre, whose spreading the
figure includes. The comb's path has no hand count. Magic's full DRC of one 6000 um2 grid under
its MIM had not finished after 13 CPU minutes, while a 6000 um2 comb under its MIM is drawn,
extracted and checked, with no error, in 1.1 s, so the comb is the form for the drawn unit.

These junctions were lumped into the merged core and run with ``signoff sim`` of the band, kvco
and start-up benches. Each junction became its area, a capacitor for its sidewall from the
stand-in of section Simulation notes at the run's corner, a capacitor for its tap metal and a
series resistance for its anode and its cathode path. The MIM side, the length of the
varactor's bias resistor and the count of tail units were changed in the same copy and in the
schematic that it is matched against. The copies were made by scratch scripts that are not in
the repository. Every row below uses the tap metal of 1.5 um comb stripes at 163 to 168 aF/um2
and 0.35 to 0.5 ohm of anode path, except the 1.0 and 1.3 um rows and the last three. The 1.3
um row uses 197.3 aF/um2 and 0.5 ohm. The 1.0 um row uses 242.5 aF/um2, under the table's
266.7, and 0.37 ohm, so it reads those stripes a little better than they are. The cathode path
of these rows is 0.35 to 0.42 ohm. The last three rows use the figures of the drawn unit below,
with 0.8 um tap fingers where marked, and its cathode capacitance less the 0.117 pF of the solid
junction that the merged core then held. A settle time of 300 ns is a start whose envelope was
still falling after 300 ns.

========  =====  ==========  =====  =============  ============  =============  ================  ============
A (um2)   MIM    bias        tail   range tt, ss,  least Kvco    ss, sub-band   ss, longest       most current
          (um)   resistor    units  ff (%)         at ff         4, least       settle (ns)       at ff (mA)
                 (um)                              (MHz/V)       amplitude (V)
========  =====  ==========  =====  =============  ============  =============  ================  ============
6000      120    4.3         110    29.49, -,      20.86         0.710          55.0              \-
                                    27.88
6000      150    4.3         110    29.81, -,      22.57         0.658          300               \-
                                    28.16
5000      120    4.3         110    30.48, -,      20.02         0.780          48.4              \-
                                    28.80
5000      180    4.3         110    30.87, -,      22.38         0.737          300               6.066
                                    29.14
5000      150    2.0         110    30.92, 33.11,  21.70         0.694          51.1              6.015
                                    29.19
5000      150    4.3         116    30.65, -,      21.58         0.787          300               6.255
                                    29.05
4500      150    2.0         110    31.48, -,      20.98         0.741          47.3              \-
                                    29.72
4000      150    4.3         110    31.80, -,      19.99         0.844          300               5.954
                                    30.03
4000      150    2.0         110    32.07, -,      20.16         0.793          43.9              \-
                                    30.26
4000      150    1.0         110    -, -, 30.37    20.25         0.749          46.5              6.017
4000      150    1.0         108    32.27, 34.52,  20.16         0.733          46.5              5.933
                                    30.37
4000      150    1.0         110    -, -, 29.11    18.94         0.738          48.3              6.019
(1.0)
4004      150    1.0         108    -, -, 29.88    19.72         0.725          47.3              5.925
(1.3)
3906      150    1.0         108    31.88, 34.16,  19.57         0.755          45.8              5.921
(unit,                              29.97
0.8)
4464      150    1.0         108    31.31, 33.46,  20.68         0.703          50.0              5.933
(unit,                              29.48
0.8)
4464      150    1.0         108    31.60, 33.74,  20.96         0.701          49.7              5.943
(unit)                              29.78
========  =====  ==========  =====  =============  ============  =============  ================  ============

A dash is a run that was not made. Every run in the table gave figures, none stopped, and the
least overlap and step are 31.74 and 42.24 MHz. With 108 tail units the 4000 um2 row also holds
at tt (1.367 V in 24.1 ns, Kvco 23.25 MHz/V at least) and at ss (Kvco 26.47 MHz/V at least),
with the FFT and LC estimates within 0.03 % and 1.73 %. Every binding row of the band, kvco and
start-up benches thus holds at tt, ss and ff in that lumped core, while the mismatch rows were
not run. A smaller junction frees range at ff and a larger MIM restores Kvco. The shorter bias
resistor lets the cathode node follow vctrl fast enough behind the larger MIM that the start at
ss settles, and in that core the current at ff held the tail at 108 units. The placed core
keeps the tail at 100 units (section Chosen design).

That design needs 4000 um2 of 1.5 um comb stripes with an anode path of 0.5 ohm, while Magic
reads 0.608 ohm on the bare array with its bus fed at the centre. Narrower stripes bring the
path down but cost the range and Kvco at ff, which 1.3 um stripes already miss (29.88 % and
19.72 MHz/V), and 1.0 um stripes more so.

The drawn unit ``varactor_unit`` puts the comb beside the axis, stripes lying, with its anode
bus under a 10 um strap of met1, met2 and met3 on the axis, where vss is labelled, and its
cathode bus under the MIM's bottom plate, which reaches back over it with via1 and via2 in 1 um
runs. The 150 um MIM lies beyond the cathode bus and not over the comb, and the 1 um bias
resistor sits under the comb's cathode end. ``signoff run signoff/bank.toml`` passes its DRC,
LVS and PEX, and ``tests/anode_path.test`` reads its anode path in the "rc" extraction of the
unit that ``make`` writes:

=====================================  ============  ==========  ==========  ============
unit                                   junction      anode path  cathode     cathode to
                                       (um2)         (ohm)       path (ohm)  vss (pF)
=====================================  ============  ==========  ==========  ============
``varactor_unit``, 0.29 um fingers     4464          0.4651      0.2240      0.906
0.8 um tap fingers                     4464          0.4054      0.2237      1.000
0.8 um tap fingers, 42 um stripes      3906          0.4250      0.2243      0.918
=====================================  ============  ==========  ==========  ============

The last column is Magic's "c" extraction of the unit, plate and resistor included. The two
variants were drawn from the same script with the sizes changed and are not kept. Counted by
hand from the drawn sizes, the unit's path is 0.5646 ohm: 0.3844 in the p-well, whose current
spreads under each stripe to the P+ strips on both sides (4.4 kohm/sq, (w/6 + 0.27 um) / 2L a
stripe), 0.1102 in the tap fingers, loaded along their length, and 0.0700 in the strap with the
spreading at its label (``anode-unit-hand``). Magic's figure lies 18 % under the count. A strap
of 3.5 um instead of 10 um read 0.584 ohm on 3720 um2 of 1.5 by 40 um stripes, so the strap and
its label carry much of the path.

In the lumped core the drawn unit holds every binding row of the band, kvco and start-up benches
at tt, ss and ff but the tuning range at ff, which is 29.78 % against 30 %. Its 40 mismatch
samples at tt (``startup_mc``) read 1.396 to 1.550 V and settle in 23.5 to 24.7 ns. The 0.8 um
tap fingers buy anode margin for 0.1 pF of cathode capacitance, which costs 0.3 % of range at
ff, and 3906 um2 brings the range to 29.97 % but Kvco at ff to 19.57 MHz/V.

``varactor_bank`` places two of these units mirrored about their shared vss strap, and
``vco_core`` places the bank. The core's tank columns run past the combs on stacked met4 and
met5 and reach each MIM's top plate on a 20 um tall met4 bridge, and vss is tied from the
strap's met3 to the vss track. The core is 425.28 by 407.44 um (1.733e5 um2 by signoff's
count). ``signoff run signoff/bank.toml`` passes the DRC and LVS of the bank, and
``signoff run signoff/vco.toml --only drc,lvs`` those of the core.

Magic's "rc" extraction of the bank whole puts the two units' anodes on one node, so the
core's anode netlist (``build/extracted/vco_core_anode.spice``) takes the unit's own "rc"
network in place of each placed copy's devices (``benches/splice_cell.tcl``). In that netlist
each unit keeps the anode path of the table above, and half the path between the two anodes is
the same, so every anode meets the 0.5 ohm budget (``anode-varactor-budget``).

Post-layout report, section Rows on the schematic and on the extracted core, gives every row of
the placed core on its capacitance-only extraction and with its anode paths, read on the
sidewall stand-in where ngspice stops on the kit's sidewall (section Simulation notes). Every
binding row holds there but the tuning range at ff, which is 29.695 % on the extracted core and
29.646 % with the anode paths. It is the design item ``vco:spec:tuning_range`` in
``signoff/pending`` and the listed miss ``standin-range-ff``. The same section gives three
attempts in the drawn tank, with 5 um met4 bridges, 170 um MIMs and 108 tail units, of which
none reached 30 % (29.703, 29.606 and 29.691 %). The lumped runs above had put the range at ff
at 29.78 % with 108 tail units. The placed core keeps 100, because 108 units add no range in
the drawn tank and bring the current at ff to 5.911 mA against 6 mA.

Simulation notes
----------------

With a junction of 7000 um2 and 3500 um perimeter, runs at ``vctrl_lo`` stopped on a time step
too small once the junction reached 0.1 V of forward bias on the negative peaks, with
ngspice's default options and with gear integration. The cause is ngspice 45's junction
model. Past FCS x PHP, which is 0.1 V forward for the kit's sidewall, ngspice builds the
sidewall's depletion charge from the bottom junction's F1, so the charge steps there by about
0.32 V times the sidewall capacitance. On 10000 um of perimeter a 0.2 V/ns ramp draws 72 uA
before that point and -14.9 mA after it, with a peak of 0.23 A (``tests/junction_sidewall.test``,
listed miss ``sidewall-ramp-forward``). A junction of 7056 um2 with no perimeter passes the same
point smoothly. On the extracted core, with the combs' perimeter and the options of
``signoff/vco.toml``, every band run at tt, ss and ff and the start-up runs at tt and ff stop on
a time step too small at a varactor cathode. The kvco runs at every corner, the start-up at ss
and the 40 mismatch samples at tt run through.

``benches/sidewall_cap.tcl`` writes a stand-in for such a netlist, in which each junction's
perimeter is moved out of the kit instance into a capacitor of the kit's sidewall, 36.0 aF per
um at tt. For the netlists that signoff reads each capacitor holds its value at one corner, and
for the schematics and the crossings it holds the kit's own expression, so that it follows the
corner that the deck loads. ``make`` writes the stand-ins of the merged core and of the anode
netlist at tt, ss and ff (``build/extracted/vco_core_merged_standin_tt.spice`` and the like) and
a copy of the schematics in ``build/standin``, on which ``make schematic`` runs. The kit's
sidewall grading of 0.0009 makes that capacitance constant to 0.1 % over the control range, and
the stand-in leaves out only the sidewall's forward current. The merged core's stand-in gives
its tank at tt and mid-control within 0.1 % with all 124 junctions moved
(``sidewall-tank-second-simulation``), and a stand-in capacitor for 1000 um of perimeter,
simulated at tt, ss and ff, gives the hand figure within 1e-4 (``sidewall-capacitor-corners``).
The ``startup`` bench runs its three cases one after the other, because three copies in one
transient share its time step, and at tt the copy at ``vctrl_lo`` then stopped at 95 ns.

The option set was chosen from 140 start-up runs of the study at tt, ss, ff and the four
crossings (``-corners "tt ss ff ss_cold ff_hot ss_low ff_high" -options OPTIONS``). These runs
were made before the study built its decks from the ``startup`` bench, with 120 ns runs, and they
were not repeated.

=============================================================  ============================
options                                                        runs stopped on a time step
=============================================================  ============================
``method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5``            3 of 140
``method=gear``                                                2 of 140
``reltol=1e-4``                                                1 of 140
none (trapezoidal, reltol 1e-3)                                0 of 140
=============================================================  ============================

The study therefore runs with ngspice's defaults. The signoff benches add two options (in
``signoff/vco.toml``) since the bank moved into its cells. The minimum conductance is raised from
1e-12 to 1e-10 S, because with every source at 0 V at the start of the ramp the plates and
drivers of the bank units are held only by junctions, and in 4 of 40 mismatch samples the
initial point put plate a of unit 1 near 250 V, after which the transient crawled for over 20
minutes. The truncation tolerance is lowered from 7 to 1, because the band run at ss in
sub-band 1 at ``vctrl_lo`` stopped on a time step too small at the switched-in plate, with or
without the gmin change. Neither option moves the start-up figures at ss in sub-band 4 at
``vctrl_lo`` (0.839 V and 40.0 ns with no option, with either and with both). Trapezoidal steps at the
default tolerance agree with ``reltol=1e-4`` within 0.12 % in frequency and 0.1 % in amplitude,
while gear reads the band up to 0.7 % lower, because its damping also bends the frequency.
Forward bias on the negative peaks still occurs at ``vctrl_lo``, and on the extracted core it
stops the runs named at the start of this section.

Crossings
---------

``make crossings JOBS=3`` runs the study at the crossings of the specification's ranges outside
CI: ss transistors cold (``ss_cold``: high R and C, -40 C, 3.0 V), ff transistors hot at the low
supply (``ff_hot``: low R and C, 85 C, 3.0 V), and passives against transistors (``ss_low``: ss
with low R and C at 85 C and 3.0 V; ``ff_high``: ff with high R and C at -40 C and 3.6 V). The
amplitude and settle columns cover sub-bands 0 and 4, and the current column all 20 runs.

========  ================  =========  ===================  ================  ===================  ===================  =================
crossing  band (MHz)        range (%)  least overlap (MHz)  least step (MHz)  least amplitude (V)  longest settle (ns)  most current (mA)
========  ================  =========  ===================  ================  ===================  ===================  =================
ss_cold   910.6 to 1302.3   35.4       39.9                 53.5              1.506                24.5                 4.615
ff_hot    1002.5 to 1407.5  33.6       52.1                 54.8              1.561                23.4                 4.961
ss_low    955.5 to 1312.4   31.5       57.7                 47.9              1.415                28.6                 4.664
ff_high   953.7 to 1422.7   39.5       41.1                 62.4              1.849                17.9                 5.580
========  ================  =========  ===================  ================  ===================  ===================  =================

The table holds the solid varactor junction that the comb units replaced. It comes from
``make crossings JOBS=3`` on the schematic after the bank moved into its cells (section Bank
and varactor cells). All 80 runs gave figures and settled, and every start-up, tuning and
current row holds at every crossing in these runs. Kvco lies between 25.0 MHz/V (``ff_high``,
sub-band 4) and 68.1 MHz/V (``ff_hot``, sub-band 0). The thinnest margins are the tuning range at
``ss_low`` (31.5 %) and, at ``ff_high``, the most current of 5.580 mA and the least Kvco of
25.0 MHz/V, just above the study's 24 MHz/V target. These runs are not held in CI, and their
frequencies come from the study's start-up runs.

With the comb units placed, ``tests/crossings.test`` takes the tuning range at ``ss_low`` and
``ff_hot`` from the start-up runs of sub-band 4 at ``vctrl_lo`` and sub-band 0 at ``vctrl_hi`` on
the merged core's stand-in (section Simulation notes). It reads 28.88 % at ``ss_low`` (931.5 to
1245.9 MHz) and 29.39 % at ``ff_hot`` (980.5 to 1318.4 MHz), both under 30 % and listed misses
(``crossing-ss-low-range`` and ``crossing-ff-hot-range``).

What is left
------------

The core is drawn (``cells/vco_core.tcl``) with the comb varactor units and passes DRC and LVS.
``signoff/pending`` holds the rows whose runs stop on the kit's sidewall as ``tool:`` rows, and ``tests/standin_rows.test`` runs them on the sidewall stand-in
(section Varactor budget). The tuning range at ff is under 30 % and is the open design item
``vco:spec:tuning_range``, and at the crossings ss_low and ff_hot the range is under 30 % as
well (section Crossings).

Signoff's two narrow-pair entries and its open-band-gate entry against the step row are
``tool:`` rows in ``signoff/pending`` as well, because their rows already fail without the
fault. ``tests/standin_faults.test`` plants the narrow pair on the stand-in, where amplitude and
settling are missed at ss. The open gate's layout does not match its schematic, so no stand-in
of that faulted core can be written, and the overlap row does not see the open gate. The
Verilog-A model, and with it the ``model_agreement`` row, is not built. The bank unit's Con/Coff
and Q are compared with the hand formula in ``signoff run signoff/bank.toml`` (Bank datasheet).
The study's figures in the sections above, except the crossings, predate the move of the bank
into its cells, and the lever maps of section Attempts name text of the old
``cells/vco_core.spice``, so the study refuses them today.

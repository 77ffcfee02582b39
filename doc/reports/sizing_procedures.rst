Sizing procedures
=================

The procedures in ``sizing/`` run in plain tclsh. You source a file and call its procedure, and
each one refuses a missing, non-numeric or non-physical input with one line that begins with
``sizing:``. ``sizing::corner_header`` writes the kit lines that the sign-off tool writes for
tt, ss or ff, followed by ``.param vdd``. ``sizing::spice_run`` runs a deck with ``ngspice -b`` on
one thread in a fresh folder under ``build/sizing``, and it keeps that folder only when ngspice
fails or prints an error.

=====================================  =======================================================================
procedure                              formula
=====================================  =======================================================================
``amplitude itail rp``                 differential peak (4/pi) I_tail R_p
``margin corner rp``                   g_m / (1/R_p + g_ds), with g_m = (g_mn + g_mp)/2 and g_ds = (g_dsn + g_dsp)/2
``kvco corner l c_other vctrl``        C = c_other + C_branch / 2, f = 1 / (2 pi sqrt(L C)), Kvco over 0.2 V
``core_margin corner``                 g_m / (Re(Y) + g_m), Re(Y) of the whole core at its resonance
``bank_tiling corners``                sub-band n holds units 1 to n at Con and the rest at Con / ratio
=====================================  =======================================================================

``margin`` biases the pair cells with an ideal tail source (``-itail``, 5 mA by default) and ties
outp to outn through 1 ohm, so the operating point is the symmetric one. Devices A and B are found
by drain and gate, each g_m and g_ds is summed over one device's fingers, and the sums of A and B
are averaged. The returned ``margin`` loads R_p with the pairs' output conductance, which the tank
sees in parallel, and ``margin_without_gds`` is (g_mn + g_mp) R_p / 2 for comparison. ``-narrow 1``
writes a copy with 3 and 5 fingers and exactly a third of the width (40 and 80 um). A tail node
below ground is refused, because no tail device could sink the current there.

``core_margin`` runs the operating point of the whole core from the startup bench's netlist at the
locked conditions of the corner (sub-band 4 at ``vctrl_lo`` by default) and sweeps the admittance
across outp and outn from 0.5 to 2.5 GHz. Re(Y) at the first rising zero of Im(Y) equals
1/R_p + g_ds - g_m, so the procedure returns the tank's own R_p, both margins, the tail current,
the tail drain voltage and the tail device's vdsat. The core starts exactly when that Re(Y) is
negative, which is a margin above 1.

``kvco`` reads C_branch as Im(Y)/w at 1 GHz for a MIM (``-mim_w``, ``-mim_l``, 30 by 30 um) in
series with a pw2nd diode (``-area`` 900 um2, ``-perim`` 120 um) biased through 1 Mohm. It accepts
vctrl from 0.1 V to VDD - 0.1 V, and with ``-floor`` it refuses a Kvco under the given MHz/V.
``bank_tiling`` raises each unit in turn to the largest Con that keeps every overlap at the margin
at every corner, and repeats until no unit moves, because each unit's off-capacitance also shifts
the sub-bands above it. It then refuses any step under 30 MHz plus the step margin. Con is common
to all corners, so only the ratio differs between them.

Study procedures
----------------

The sizing study (``sizing/study.tcl``) builds its decks and reads its results with these
procedures. Each refuses a missing or garbled input with one ``sizing:`` line, and the study stops
before it runs anything.

=====================================  =======================================================================
procedure                              result
=====================================  =======================================================================
``locked_corner limits corner``        the bench parameters of a locked corner, or for a crossing those of the
                                       locked corner at the same supply, after a check of process, passives,
                                       temperature and supply against the corner header
``kvco_step bench``                    the control step from the Kvco bench's one ``.param step = value`` line
``bench_netlist bench``                the startup bench's lines before ``.control``, its control source, and
                                       its ``tran`` and ``meas tran idd`` lines, which must agree for every start
``study_deck bench locked band v``     one deck with the bits of the sub-band on the bench's band node and the
                                       others on ground, and ``alter`` of the control source to v
``run_failure folder status``          the reason a run gave no figures: a non-zero exit, an error on any line of
                                       the log, the first included, or no log or wave file
``study_kvco f1 v1 f2 v2``             (f2 - f1) / (v2 - v1) from the control voltages that the runs measured
``extreme min|max values``             the least or greatest value, refused when one is missing or not a number
=====================================  =======================================================================

``read_toml`` reads the plain part of TOML that the limits files use: tables and arrays of tables,
strings, numbers, booleans, one-line arrays and inline tables. It refuses any other line, a value
with text after it and a key given twice.

Test figures
------------

You get these figures from ``tclsh tests/all.tcl -file sizing.test``, which runs in about 10 s.

=========================  ===================================================  =================
test                       comparison                                           figure
=========================  ===================================================  =================
sizing-header-spice        MIM 20 by 20 um, Im(Y)/w against the kit's           0.00 % (0.812,
                           sw_cap_mim_ca and sw_cap_mim_dw at each corner       0.914, 0.716 pF)
sizing-run-divider         RC pole of 2k and 1k in parallel with 1 pF           -0.24 %
sizing-amplitude-spice     tt, 2 mA, 200 ohm tank at 1016 MHz, 60 ns, against   0.464 against
                           R_p with the pair's gds (189.7 ohm)                  0.483 V, -3.9 %
sizing-margin-spice        ss, 5 mA, Re(Y) at 10 MHz against                    -0.84 %
                           -(g_mn + g_mp)/2 + (g_dsn + g_dsp)/2
sizing-margin-sign         ss, 5 mA, R_p 2 % above and below the 113.24 ohm     -0.099 and
                           of a margin of 1 (margins 1.019 and 0.981), Re(Y)    +0.251 mS
sizing-core-margin         ss, sub-band 4 at ``vctrl_lo``, core against the     0.00 % (1.405)
                           pair procedure at R_p 148.7 ohm and 4.147 mA
sizing-kvco-spice          ff, 4.75 nH, 2 pF, 1.8 V, resonance crossings        9.200 against
                                                                                9.200 MHz/V
sizing-bank-spice          ten sub-band edges at tt against ideal tanks         within 0.01 %
=========================  ===================================================  =================

In sizing-amplitude-spice the peak of 0.464 V stays under the 0.942 V threshold of the pair, so no
device reaches triode and the swing is current-limited. Against the tank's 200 ohm alone it is
8.8 % under the formula. In sizing-margin-spice the ss pair gives g_mn 9.94 mS, g_mp 8.58 mS,
g_dsn 0.431 mS and g_dsp 0.428 mS at 5 mA with the tail at 0.343 V. At 150 ohm that is a margin of
1.305, or 1.389 without the output conductance. sizing-margin-narrow prints a margin of 0.540 for
the W/3 pair at ss, 3 mA and 150 ohm against 1.107 for the full pair. The W/3 pair
cannot carry 5 mA at ss, and sizing-margin-tail-limit accepts 3.1 mA and refuses 3.3 mA.
sizing-bank-swing-limit refuses a varactor swing 0.1 % short of the 0.2269 pF that gives a 40 MHz
step with 15 MHz of overlap, and accepts one 0.1 % over.

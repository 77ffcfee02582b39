Post-layout report
==================

vco_core is drawn by ``cells/vco_core.tcl`` from the pair, tail-mirror, bank and varactor cells
in the floorplan of numtank architecture, section Core layout. The cell is 425.28 by 407.44 um
(173,299 um2 by signoff's count), most of it the varactor bank, whose two comb units with their
150 um MIMs lie either side of the axis. The coil pads sit 54 um apart on met5 at the top, each
over its tank bus column, so that the coil current runs straight down the met4 and met5 buses to
the pairs. Each column passes over a comb junction, which holds met1 to met3 only, and reaches
its MIM's top plate on a 20 um met4 bridge. ``signoff run signoff/vco.toml`` signs off this
layout in CI with parasitics "c". It passes DRC on Magic and on KLayout's full deck, LVS with
ports and sizes (252 devices and 10 ports) and PEX.

The benches run the netlist that ``make`` writes to ``build/extracted/vco_core_merged.spice``:
Magic's extraction from ``signoff extract`` with each set of identical parallel fingers merged
into one kit instance carrying ``m`` and ``mult`` (``benches/merge_fingers.tcl``). The merge
keeps every capacitor and cuts the core's 427 instances to 203, which made the benches fit in CI
(doc/costs.rst).

On that netlist ngspice 45 stops wherever a comb junction is driven past 0.1 V forward, because
it steps the kit sidewall's charge there (Core sizing report, section Simulation notes). Every
band run at tt, ss and ff and the start-up runs at tt and ff stop on a time step too small at a
varactor cathode, while the kvco runs, the start-up runs at ss and the 40 mismatch samples run
through. The rows whose runs stop stay in ``signoff/pending`` with reasons that start with
'tool:', and ``tests/standin_rows.test`` holds them in CI on
``build/extracted/vco_core_merged_standin_CORNER.spice``, the same netlist with each junction's
perimeter moved into a capacitor of the kit's sidewall at the corner (``benches/sidewall_cap.tcl``).
At tt that stand-in gives the merged core's admittance across the tank within 0.1 %
(``sidewall-tank-second-simulation``).

Rows on the schematic and on the extracted core
-----------------------------------------------

The schematic column comes from ``make schematic``, which runs the schematics with the same
stand-in (``build/standin``). The "c" column comes from ``signoff run signoff/vco.toml`` for
Kvco and the mismatch samples and from ``tests/standin_rows.test`` for the rest. The anode
column is the netlist that keeps each varactor's drawn anode path (section Resistance
extraction). Its Kvco at tt and ff and its start-up at ss come from ``tests/anode_path.test``
on the netlist itself. Its Kvco at ss comes from ``signoff sim`` of the kvco bench on the netlist
itself, and the rest from ``signoff sim`` of the band, start-up and startup_mc benches on its
stand-in, ``build/extracted/vco_core_anode_standin_CORNER.spice``, both runs outside CI. Every run
took this commit's sources, the coil model that ``models/coil_model.tcl`` writes from the drawn
VCO coil, and the options of ``signoff/vco.toml`` (``gmin=1e-10 trtol=1 rshunt=1e15
chgtol=1e-16``).

===================================  ====================  ====================  ====================
figure                               schematic             extracted ("c")       anode paths
===================================  ====================  ====================  ====================
band at tt (MHz)                     992.35 to 1467.44     936.73 to 1286.86     937.22 to 1288.78
band at ss (MHz)                     925.86 to 1393.73     877.74 to 1232.85     877.70 to 1234.02
band at ff (MHz)                     1059.61 to 1548.39    994.96 to 1341.93     996.68 to 1343.59
tuning range tt, ss, ff (%)          38.63, 40.34, 37.48   31.49, 33.65, 29.70   31.59, 33.75, 29.65
least overlap tt, ss, ff (MHz)       49.29, 46.47, 52.71   39.21, 38.22, 40.44   38.60, 38.26, 38.67
least step tt, ss, ff (MHz)          63.12, 62.21, 64.85   48.72, 48.93, 48.37   48.88, 48.91, 48.49
Kvco at tt, sub-bands 0 to 4         69.1, 52.9, 42.4,     46.7, 38.1, 31.8,     46.7, 37.7, 31.7,
(MHz/V)                              35.2, 30.1            27.4, 24.0            27.3, 24.0
Kvco at ss, sub-bands 0 to 4         76.6, 58.6, 47.4,     53.9, 43.8, 36.6,     54.1, 43.8, 36.7,
(MHz/V)                              39.1, 33.4            31.2, 27.2            31.3, 27.2
Kvco at ff, sub-bands 0 to 4         62.1, 47.7, 38.6,     40.3, 33.0, 27.9,     39.6, 32.6, 27.3,
(MHz/V)                              32.1, 27.3            23.9, 21.1            23.7, 20.9
least amplitude tt, ss, ff (V)       1.427, 0.793, 2.069   1.323, 0.694, 2.000   1.252, 0.635, 1.943
longest settle tt, ss, ff (ns)       20.7, 35.8, 15.4      24.1, 47.4, 17.3      24.2, 50.0, 17.3
most core current tt, ss, ff (mA)    5.094, 4.658, 5.522   5.054, 4.654, 5.539   5.065, 4.623, 5.554
startup_mc, 40 samples (V)           1.411 to 1.655        1.339 to 1.536        1.311 to 1.531
startup_mc, 40 samples (ns)          19.9 to 20.7          22.9 to 24.1          23.0 to 24.3
fft_error_pct, most                  0.034                 0.031                 0.030
lc_error_pct, most                   2.60                  1.79                  1.40
===================================  ====================  ====================  ====================

Every binding row holds in all three columns but the tuning range at ff, which is 29.695 %
after extraction and 29.646 % with the anode paths, against 30 %. It stays in
``signoff/pending`` under the design item ``vco:spec:tuning_range`` and is the listed miss
``standin-range-ff``. The next thinnest rows are the Kvco floor at ff in sub-band 4 (20.87
MHz/V with the anode paths, against 20) and the Kvco ceiling on the schematic at ss in
sub-band 0 (76.6 MHz/V, against 80). The start-up at ss with the anode paths reads 0.635 V and
50.0 ns on the netlist itself, the same as on its stand-in.

Three attempts to raise the range at ff were run on copies of the drawn core, each with one
change, on the stand-in at ff. None reached 30 %, and none was kept:

=========================================  ===============  ==================
change                                     range at ff (%)  most current at ff
                                                            (mA)
=========================================  ===============  ==================
none (this layout)                         29.695           5.539
met4 bridges of 5 um instead of 20 um      29.703           5.537
MIMs of 170 um instead of 150 um           29.606           5.548
108 tail units instead of 100              29.691           5.911
=========================================  ===============  ==================

Band shift
----------

The extracted band lies 5.6 % (bottom) to 12.3 % (top) below the schematic's at tt. Almost all
of that shift is the cells' own extracted capacitance, which the schematic cannot hold, and not
the core's wiring, which adds 78.66 fF across the tank (section Wiring budgets). The largest
part is the comb's tap metal. Each varactor unit holds 906 fF from its cathode to vss behind
the MIM, which does not tune, and 1.90 pF of wiring across its MIM (Bank datasheet). The switch
units' plate wiring adds about 50 fF a unit in the off state. Every row but the tuning range at
ff still holds after the shift.

Wiring budgets
--------------

The core's own metal is not in the "c" netlist that the benches run, so the resistances below
are counted from the drawn metal by ``checks/path_resistance.tcl``. It
flattens the cell with Magic, cuts the metal in each path's window on a grid through every
edge, joins the cells by their squares and the metals by their cuts with the sheet and cut
resistances of Magic's technology file (met1 and met2 0.125, met3 and met4 0.047, met5 0.029
ohm/sq; via1 4.5, via2 and via3 3.41, via4 0.38 ohm a cut), and solves the mesh with ngspice.
A bus path runs from the metal 2 of the pair's drain tower to the coil pad, and a plate path from
the MIM's whole metal 3 bottom plate to the metal 1 of the switch row's strips, so the strips,
their diffusion contacts and the plate's own spreading are left out. The tests
``path-vco-core`` and ``path-switch-unit-1`` to ``-4`` hold every path in CI, and
``path-strip-hand`` and ``path-via-hand`` compare the mesh with a count of squares and cuts
worked by hand.

==========================================  =====================  ====================
budget                                      limit                  figure
==========================================  =====================  ====================
tank bus, NMOS drain tower to coil pad      under 0.3 ohm          0.2831 ohm (outp),
                                                                   0.2831 ohm (outn)
tank bus, PMOS drain tower to coil pad      under 0.3 ohm          0.0145 ohm (each)
MIM bottom plate to its switch, unit 1      under 0.398 ohm        0.2283 ohm (plate a),
                                            (R_on / 10 at ff)      0.2460 ohm (plate b)
core wiring across the tank                 under 150 fF           78.66 fF
==========================================  =====================  ====================

Units 2, 3 and 4 read 0.2325, 0.2331 and 0.2357 ohm on plate a and 0.2465, 0.2481 and 0.2495
ohm on plate b. R_on is 3.978 ohm at ff, 5.379
ohm at tt and 7.198 ohm at ss (doc/datasheet_bank.rst), so the ff budget is the tightest. The
wiring capacitance is printed by ``checks/tank_wiring.tcl`` (test ``wiring-vco-core``), which
sums the capacitors on outp and outn in Magic's netlist of the core, takes off those in the
netlists of the bank, the varactor bank and the two core pairs, and reads the rest
differentially, C_between + (C_outp + C_outn) / 4. ``wiring-hand`` checks that sum against a
case worked by hand.

An earlier count of the plate paths with scratch scripts, before the check existed, gave 0.39
and 0.55 ohm and called for wider plate buses. Those scripts are not in the repository, so the
difference cannot be traced. The mesh agrees with a count by hand of the a path: the 3 um a bus
of met2 under met3 (0.034 ohm/sq) over about 9 um of effective length gives 0.11 ohm, and the
ten or eleven 0.5 um met2 straps in parallel, each about 4 um long with its via1 cuts, give 0.12
ohm. The plate buses were therefore left as drawn.

Resistance extraction
---------------------

The "c" netlist ties every well and substrate terminal to its port with no resistance, so it
ties each varactor junction's anode straight to vss. Magic's "rc" extraction of the varactor
unit (``signoff extract signoff/bank.toml varactor_unit -D varactor_parasitics=rc``) keeps the
p-well under each stripe, the tap fingers and the strap. Magic's "rc" extraction of the bank
whole puts the two units' 124 anodes on one node, so ``make`` splices the unit's network into
each placed copy in the bank's "c" netlist, and that bank into the merged core
(``build/extracted/vco_core_anode.spice``, 2490 resistors in the bank). ``checks/anode_path.tcl``
reads the network with each junction's share of the current entering at its anode terminals:

=====================================  ==================  ======================
path in the spliced bank               figure              budget
=====================================  ==================  ======================
each unit's junctions to vss           0.4651 ohm          under 0.5 ohm
half of anode to anode                 0.4651 ohm
each cathode to its MIM's plate        0.2240 ohm
=====================================  ==================  ======================

The unit's own path lies within 25 % of a count by hand from its drawn sizes, 0.5646 ohm
(``anode-unit-hand``). With every resistor of the spliced network set to 1 mohm, the anode netlist
gives the merged core's admittance across outp and outn at 1.1 GHz within 0.1 %
(``splice-shorted-network``), so the splice itself adds and loses nothing. On the anode netlist
``tests/anode_path.test`` holds the start-up at ss and Kvco at tt and ff with ``signoff sim``,
and section Rows on the schematic and on the extracted core gives the other rows on its
stand-in.

Planted faults
--------------

``signoff run signoff/vco.toml`` plants two faults in copies of the project, each a patch in
``tests/faults`` whose first lines say that it is a deliberate test bug, and each held by
entries of its own.

``narrow_pair`` cuts every finger of both core pairs from 15 to 5 um, in the layout and in the
schematics. The layout keeps the middle 5 um of each finger's diffusion inside the 15 um row,
so the buses and the core's wiring stay where they are drawn. ``open_band_gate`` leaves out the
metal 2 gate line of unit 1 in the bank, the unit that band0 drives, so the gates of its switch
and of its two plate shunts float. ``rshunt`` (1e15 ohm) in the options of ``signoff/vco.toml``
gives the floating gate its only path to ground. The faulted layout no longer matches the
schematic, so ``signoff extract`` refuses it, the patch drops the merged netlist from the copy's
configuration, and the copy's band runs take signoff's own extraction of the faulted layout.

signoff judges an entry only where its row holds without the fault. The settling, amplitude,
step and overlap rows stop on the kit's sidewall on the unfaulted core, so every entry fails
with "fails without the fault too" and stays in ``signoff/pending`` with a reason that starts
with 'tool:'. The overlap entry would stay there anyway, because the open gate puts sub-band 1
on top of sub-band 0 and widens their overlap. ``tests/standin_faults.test`` stands in for the
narrow pair: it applies the same patch to a copy of the project, builds the copy's stand-in at
ss and runs the start-up bench on it with ``signoff sim``. The faulted core does not start, and
both rows miss (0 V against 0.6 V, 300 ns against 100 ns). No stand-in of the open gate is run,
because ``signoff extract`` refuses the faulted layout and the stand-in is written from its
extraction.

Crossings
---------

``make crossings CORE=build/extracted/vco_core_merged_standin.spice`` runs the start-up bench
in every sub-band at four control points on the merged extracted core's stand-in, in the kit's
expression so that the sidewall follows each crossing's corner, at the crossings of the
specification's ranges (``sizing/study.tcl`` with the options of ``signoff/vco.toml``, 80 runs,
556 s of wall time with two jobs). All 80 runs gave figures, and every run of sub-bands 0 and 4
settled. The table gives each corner's figures.

==========  ====================  =========  ============  ==========  =============  ========  ========
corner      band (MHz)            range (%)  overlap       step (MHz)  amplitude (V)  settle    current
                                             (MHz)                                    (ns)      (mA)
==========  ====================  =========  ============  ==========  =============  ========  ========
ss_cold     900.2 to 1246.6       32.3       32.2          48.8        1.277          25.6      4.616
ff_hot      980.5 to 1318.4       29.4       40.0          47.5        1.315          25.7      4.966
ss_low      931.5 to 1245.9       28.9       54.5          42.5        1.143          32.1      4.666
ff_high     941.7 to 1331.7       34.3       25.4          54.7        1.650          18.7      5.604
==========  ====================  =========  ============  ==========  =============  ========  ========

The tuning range misses its 30 % at ss_low (ss transistors with the passives at their low
corner, 85 C, 3.0 V) and at ff_hot (ff transistors, low passives, 85 C, 3.0 V). Both cases are
kept as the unit tests ``crossing-ss-low-range`` and ``crossing-ff-hot-range``, which run
sub-band 4 at ``vctrl_lo`` and sub-band 0 at ``vctrl_hi`` on the same stand-in (28.88 % and
29.39 %), and both are listed misses in ``tests/misses.txt``. At ff_high the study's Kvco in
sub-band 4, read between its two mid-control points 0.2 V apart, is 18.6 MHz/V, under the 20
MHz/V of the binding corners. No test holds that figure.

What is left
------------

The tuning range at ff is 29.695 % on the extracted core and 29.646 % with the anode paths,
against 30 %, and three attempts in the drawn tank did not reach it (section Rows on the
schematic and on the extracted core). The band, start-up and fault rows that stop on the kit's
sidewall in ngspice are held on the sidewall stand-in, and signoff's own entries for them stay
pending. The tuning range misses 30 % at two crossings and Kvco misses 20 MHz/V at ff_high
(section Crossings). The band shift is large because the comb's tap metal is part of the cells.

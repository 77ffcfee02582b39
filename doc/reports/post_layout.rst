Post-layout report
==================

vco_core is drawn by ``cells/vco_core.tcl`` from the pair, tail-mirror, bank and varactor cells
in the floorplan of numtank architecture, section Core layout. The cell is 208.28 by 357.61 um
(74,494 um2 by signoff's count). The coil pads sit 54 um apart on met5 at the top, each over its
tank bus column, so that the coil current runs straight down the met4 and met5 buses to the
pairs. ``signoff run signoff/vco_layout.toml`` (``make postlayout``) signs off this layout with
parasitics "c". It passes DRC on Magic and on KLayout's full deck, LVS with ports and sizes
(130 devices and 10 ports) and PEX, and holds every binding row except ``core_area`` (the whole
VCO with its spiral is not drawn) and ``model_agreement`` (no Verilog-A model) at tt, ss and
ff and over the 40 mismatch samples. This configuration runs outside CI, because its benches
cost about 4600 CPU seconds (doc/costs.rst), so ``signoff/vco.toml`` still holds the rows on
the schematic.

Rows on the schematic and on the extracted core
-----------------------------------------------

The schematic column comes from ``signoff run signoff/vco.toml`` and the extracted column from
``signoff run signoff/vco_layout.toml``, both with the options of ``signoff/vco.toml``
(``gmin=1e-10 trtol=1``) and both at commit 5325248 of the sources.

===================================  ====================  ====================
figure                               schematic             extracted ("c")
===================================  ====================  ====================
band at tt (MHz)                     953.20 to 1360.46     925.88 to 1272.64
band at ss (MHz)                     889.28 to 1290.61     865.09 to 1212.53
band at ff (MHz)                     1016.37 to 1438.34    984.62 to 1337.55
tuning range tt, ss, ff (%)          35.21, 36.82, 34.38   31.55, 33.45, 30.40
least overlap tt, ss, ff (MHz)       49.14, 45.98, 54.06   46.82, 44.50, 50.70
least step tt, ss, ff (MHz)          54.92, 54.41, 56.47   47.39, 47.60, 47.91
Kvco at tt, sub-bands 0 to 4         61.2, 48.6, 40.1,     51.3, 41.8, 35.4,
(MHz/V)                              33.8, 29.4            30.6, 26.9
Kvco at ss, sub-bands 0 to 4         66.3, 53.1, 44.1,     56.8, 46.9, 39.7,
(MHz/V)                              37.3, 32.3            34.1, 29.9
Kvco at ff, sub-bands 0 to 4         56.8, 45.2, 37.3,     46.6, 38.4, 32.5,
(MHz/V)                              31.6, 27.5            28.1, 24.8
least amplitude tt, ss, ff (V)       1.551, 0.839, 2.288   1.485, 0.779, 2.233
longest settle tt, ss, ff (ns)       22.7, 40.0, 16.7      25.2, 47.9, 18.2
most core current tt, ss, ff (mA)    5.101, 4.661, 5.427   5.096, 4.657, 5.451
startup_mc, 40 samples (V)           1.545 to 1.785        1.489 to 1.686
startup_mc, 40 samples (ns)          21.5 to 22.6          24.1 to 25.1
fft_error_pct, most                  0.029                 0.026
lc_error_pct, most                   2.43                  2.01
tail drain at DC, tt, ss, ff (V)     0.752, 0.501, 1.013   0.752, 0.501, 1.013
===================================  ====================  ====================

The thinnest row after extraction is the tuning range at ff, 30.40 % against the 30 % limit.
The extracted band lies 2.9 % (bottom) to 6.5 % (top) below the schematic's at tt, more than
the 3 % that the wiring budget allows. Almost all of that shift comes from the cells' own
extracted capacitance and not from the core's wiring. In a 50 ns band transient at tt and
``vctrl_lo``, run from a scratch deck that is not in the repository, sub-band 0 reads 1175.6
MHz on the schematic, 1121.3 MHz with only the cells' parasitics and 1117.0 MHz with the whole core's, and sub-band 4 reads 953.5, 928.5 and 926.1
MHz. The largest part is the switch units' plate wiring, about 50 fF a unit in the off state
(doc/datasheet_bank.rst), which the schematic cannot hold.

Wiring budgets
--------------

==========================================  =================  =====================================
budget                                      limit              figure
==========================================  =================  =====================================
tank bus, NMOS drain to coil pad, each side under 0.3 ohm      about 0.22 ohm counted from the drawn
                                                                metal, 0.23 ohm from Magic's "rc"
                                                                mesh with the via fields
tank bus, PMOS drain to coil pad            under 0.3 ohm      about 0.016 ohm counted, 0.008 ohm
                                                                from Magic
MIM bottom plate to its switch              under R_on / 10    0.39 ohm (plate a) and 0.55 ohm
                                            (0.54 ohm at tt,   (plate b) outside the diffusion
                                            0.40 ohm at ff)    contacts, 0.75 and 0.96 ohm with them
core wiring across the tank                 under 150 fF       35.2 fF
==========================================  =================  =====================================

The bus counts take met4 at 0.047 ohm/sq and met5 at 0.029 ohm/sq (0.0179 ohm/sq stacked), via2
and via3 at 3.41 ohm a cut and via4 at 0.38 ohm a cut. The plate-to-switch path of the bank
units misses its budget on plate b at tt and ff and on plate a at ff, so the switch unit's
plate buses must be widened. These figures were counted from the drawn metal and read from one
"rc" extraction of the core with scratch scripts that are not in the repository, and no check
in the project holds them yet.

Resistance extraction
---------------------

Magic's "rc" extraction of vco_core finishes in 45 s with 26,871 resistors, but its netlist
cannot be used. Magic prints ``Could not determine device boundary`` on the two varactor
junctions and ``device missing 1 terminal`` on five tail-mirror dummies, and each varactor
junction's anode then reaches vss only through p-well resistors of 1 kohm to 518 kohm. The core
stops oscillating on that netlist (2 mV left after 50 ns in sub-band 0, against 2.05 V with
"c"), and one 50 ns transient takes 531 to 614 s. The configuration therefore keeps "c".

What is left
------------

The extracted runs do not fit in CI beside the other configurations, so the benches must be
shortened without changing what they hold before ``signoff/vco.toml`` can take the layout.
The plate-to-switch path of the switch units is over its budget, the band shift is over its
3 % target, and the bus resistances are held by no check in CI. The planted faults on the
laid-out core and ``make schematic`` are not built.

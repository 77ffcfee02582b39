Post-layout report
==================

vco_core is drawn by ``cells/vco_core.tcl`` from the pair, tail-mirror, bank and varactor cells
in the floorplan of numtank architecture, section Core layout. The cell is 208.28 by 357.61 um
(74,494 um2 by signoff's count). The coil pads sit 54 um apart on met5 at the top, each over its
tank bus column, so that the coil current runs straight down the met4 and met5 buses to the
pairs. ``signoff run signoff/vco.toml`` signs off this layout in CI with parasitics "c". It
passes DRC on Magic and on KLayout's full deck, LVS with ports and sizes (130 devices and 10
ports) and PEX. On that capacitance-only extraction, which ties each varactor anode to vss with
no resistance, the core meets every binding row except ``core_area`` (the whole VCO with its
spiral is not drawn) and ``model_agreement`` (no Verilog-A model) at tt, ss and ff and over the
40 mismatch samples. With the anode paths of Magic's "rc" extraction the core stops (section
Resistance extraction).

The benches run the netlist that ``make`` writes to ``build/extracted/vco_core_merged.spice``:
Magic's extraction from ``signoff extract`` with each set of identical parallel fingers merged
into one kit instance carrying ``m`` and ``mult`` (``benches/merge_fingers.tcl``). The merge
keeps every capacitor and cuts the core's 305 instances to 81, which made the benches fit in CI
(doc/costs.rst).

Rows on the schematic and on the extracted core
-----------------------------------------------

The schematic column comes from ``make schematic`` and the extracted column from ``signoff run
signoff/vco.toml``, both on this commit's sources with the coil model that
``models/coil_model.tcl`` writes from the drawn VCO coil, and with the options of
``signoff/vco.toml`` (``gmin=1e-10 trtol=1 rshunt=1e15 chgtol=1e-16``).

===================================  ====================  ====================
figure                               schematic             extracted ("c")
===================================  ====================  ====================
band at tt (MHz)                     952.46 to 1359.87     925.12 to 1272.04
band at ss (MHz)                     888.08 to 1288.97     863.91 to 1211.25
band at ff (MHz)                     1015.91 to 1437.52    984.29 to 1336.61
tuning range tt, ss, ff (%)          35.24, 36.83, 34.37   31.58, 33.48, 30.36
least overlap tt, ss, ff (MHz)       48.94, 45.90, 53.74   46.72, 44.42, 50.68
least step tt, ss, ff (MHz)          54.99, 54.33, 56.59   47.48, 47.51, 47.93
Kvco at tt, sub-bands 0 to 4         60.9, 48.6, 40.2,     51.1, 41.9, 35.6,
(MHz/V)                              33.8, 29.4            30.5, 26.9
Kvco at ss, sub-bands 0 to 4         66.2, 52.9, 44.0,     56.8, 46.8, 39.5,
(MHz/V)                              37.3, 32.2            34.1, 29.8
Kvco at ff, sub-bands 0 to 4         56.6, 45.0, 37.2,     46.5, 38.5, 32.4,
(MHz/V)                              31.5, 27.5            28.1, 25.0
least amplitude tt, ss, ff (V)       1.529, 0.815, 2.274   1.462, 0.755, 2.218
longest settle tt, ss, ff (ns)       22.8, 41.0, 16.7      25.3, 49.4, 18.2
most core current tt, ss, ff (mA)    5.084, 4.665, 5.417   5.088, 4.665, 5.441
startup_mc, 40 samples (V)           1.524 to 1.764        1.511 to 1.658
startup_mc, 40 samples (ns)          21.5 to 22.7          23.8 to 25.3
fft_error_pct, most                  0.029                 0.027
lc_error_pct, most                   2.30                  1.91
tail drain at DC, tt, ss, ff (V)     0.752, 0.501, 1.013   0.752, 0.501, 1.013
===================================  ====================  ====================

The thinnest row after extraction is the tuning range at ff, 30.36 % against the 30 % limit,
followed by the Kvco floor at ff in sub-band 4 (25.0 MHz/V against 20). The tail's drain at DC
is the same on both netlists, 0.50 V at ss.

Before the merge, and with the coil model of the commit before, the same benches were run on
Magic's netlist as extracted (the unmerged 283 fingers), outside CI. At tt, ss and ff every
nominal figure agreed with the merged netlist's to the digits printed except the most core
current at ff (5.451 against 5.454 mA). Over the 40 samples the unmerged
netlist gave 1.489 to 1.686 V and 24.1 to 25.1 ns. The mismatch draws differ because a merged
instance draws once with its spread scaled by 1/sqrt(mult), where the fingers drew one by one,
and the two spreads agree to first order. On one startup deck at tt, run side by side, the two
netlists gave the same amplitude (1.606 V) and settle time (24.3 ns) in sub-band 4 at
mid-control and supply currents within 0.03 %.

Band shift
----------

The extracted band lies 2.9 % (bottom) to 6.5 % (top) below the schematic's at tt, more than the
3 % that the wiring budget aims at. Almost all of that shift comes from the cells' own
extracted capacitance and not from the core's wiring, which adds 35.2 fF across the tank
(section Wiring budgets). In a 50 ns band transient at tt and ``vctrl_lo``, run from a scratch
deck that is not in the repository, sub-band 0 reads 1175.6 MHz on the schematic, 1121.3 MHz
with only the cells' parasitics and 1117.0 MHz with the whole core's, and sub-band 4 reads
953.5, 928.5 and 926.1 MHz. The largest part is the switch units' plate wiring, about 50 fF a
unit in the off state (doc/datasheet_bank.rst), which the schematic cannot hold. Every row
still holds after the shift, with the tuning range at ff the closest.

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
tank bus, NMOS drain tower to coil pad      under 0.3 ohm          0.2284 ohm (outp),
                                                                   0.2285 ohm (outn)
tank bus, PMOS drain tower to coil pad      under 0.3 ohm          0.0145 ohm (each)
MIM bottom plate to its switch, unit 1      under 0.398 ohm        0.2283 ohm (plate a),
                                            (R_on / 10 at ff)      0.2460 ohm (plate b)
core wiring across the tank                 under 150 fF           35.19 fF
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
bank (``signoff extract signoff/bank.toml varactor_bank -D varactor_parasitics=rc``) keeps the
p-well between each junction and its ring. ``checks/anode_path.tcl`` reads that network with
each junction's share of the current entering at its anode terminals:

=====================================  ==================  ======================
path in Magic's "rc" network           figure              budget
=====================================  ==================  ======================
left junction (outp) to vss            48.82 ohm           under 0.5 ohm
right junction (outn) to vss           67.59 ohm           under 0.5 ohm
half of anode to anode                 56.07 ohm
each cathode to its MIM's plate        0.914 ohm
=====================================  ==================  ======================

``make`` puts that netlist into the merged core in place of the bank's devices
(``build/extracted/vco_core_anode.spice``), and ``tests/anode_path.test`` runs the benches on it
with ``signoff sim``. The core stops. At ss every start reads 0 V after 300 ns, and the kvco runs
at tt and ff die within their 50 ns, so Kvco reads -21.5 to -9.1 MHz/V at tt and -6.3 to -1.8
MHz/V at ff. These tests and the anode budget are listed misses, and the design item
``rc:vco:vco_core`` stays in ``signoff/pending``. The table of rows above therefore holds only on
the "c" extraction. With every resistor of the spliced network set to 1 mohm, the anode netlist
gives the merged core's admittance across outp and outn at 1.1 GHz to 0.01 %
(``splice-shorted-network``), so the splice itself adds and loses nothing.

Core sizing report, section Varactor budget, gives what a junction that meets the anode budget
costs. The comb unit ``varactor_comb`` (4464 um2 beside a 150 um MIM, with a 1 um bias
resistor) reads 0.4651 ohm of anode path in Magic's network. Lumped into the "c" netlist with
108 tail units, it holds every binding row of the band, kvco and start-up benches at tt, ss and
ff but the tuning range at ff (29.78 %). The varactor bank still places the solid unit.

Planted faults
--------------

``signoff run signoff/vco.toml`` plants two faults in copies of the project, each a patch in
``tests/faults`` whose first lines say that it is a deliberate test bug, and each held by
entries of its own. The figures below come from ``signoff run signoff/vco.toml --only faults``
on this commit's sources.

``narrow_pair`` cuts every finger of both core pairs from 15 to 5 um, in the layout and in the
schematics. The layout keeps the middle 5 um of each finger's diffusion inside the 15 um row,
so the buses and the core's wiring stay where they are drawn. At ss the core no longer starts
in sub-band 4: the envelope falls to about 4e-11 V at mid-control and 3e-11 V at ``vctrl_lo``,
and the start-up post gives both runs the run's length, 300 ns, and an amplitude of 0 V. Sub-band
0 at ss swings between 0.06 and 0.17 V without settling. At tt sub-band 4 at ``vctrl_lo`` has not
settled at 300 ns, and at ff the core starts in every run (2.10 V and 32.8 ns at worst).

========================  =========================  ==========================================
entry                     fails                      figure that catches it
========================  =========================  ==========================================
narrow_pair_settling      ``spec:settling``          300 ns against 100 ns (3 of 7 runs out)
narrow_pair_amplitude     ``spec:amplitude``         0 V against 0.6 V at ss (2 of 8 runs out)
open_band_gate_step       ``spec:band_step``         0.92 MHz against 30 MHz at ff (3 of 12 out)
open_band_gate_overlap    ``spec:band_overlap``      not caught, a listed miss
========================  =========================  ==========================================

``open_band_gate`` leaves out the metal 2 gate line of unit 1 in the bank, the unit that band0
drives, so the gates of its switch and of its two plate shunts float. ``rshunt`` (1e15 ohm) in the
options of ``signoff/vco.toml`` gives the floating gate its only path to ground, so it sits at 0 V and
the unit stays off in sub-bands 1 to 4. Without it ngspice finds no operating point for the
band bench's .ac sweep. The faulted layout no longer matches the schematic, so ``signoff
extract`` refuses it and the patch also drops the merged netlist from the copy's
configuration, and the copy's band runs take signoff's own extraction of the faulted layout.
Sub-band 1 then sits 0.92 to 3.07 MHz below sub-band 0 at the top of the control range, and
the tuning range falls to 27.36, 29.02 and 26.32 % at tt, ss and ff. Because sub-bands 0 and 1
now lie on top of each other, their overlap grows (148 to 160 MHz), and the least overlap of the
other pairs, 51.45 MHz at ss, stays far above 1 MHz. The overlap entry is therefore listed in
``signoff/pending`` with these figures, and the step entry catches the fault.

Crossings
---------

``make crossings`` runs the start-up bench in every sub-band at four control points on the
merged extracted core at the crossings of the specification's ranges (``sizing/study.tcl``
with the options of ``signoff/vco.toml``, 80 runs, 283 s of wall time with four jobs). All 80
runs gave figures, and every run of sub-bands 0 and 4 settled. The table gives each corner's
figures.

==========  ====================  =========  ============  ==========  =============  ========  ========
corner      band (MHz)            range (%)  overlap       step (MHz)  amplitude (V)  settle    current
                                             (MHz)                                    (ns)      (mA)
==========  ====================  =========  ============  ==========  =============  ========  ========
ss_cold     886.0 to 1223.3       32.0       38.5          46.8        1.413          27.6      4.617
ff_hot      970.2 to 1310.9       29.9       49.1          46.7        1.476          26.2      4.963
ss_low      925.7 to 1231.8       28.4       55.0          41.2        1.319          32.9      4.668
ff_high     926.9 to 1322.7       35.2       39.3          53.9        1.772          19.7      5.592
==========  ====================  =========  ============  ==========  =============  ========  ========

The tuning range misses its 30 % at ss_low (ss transistors with the passives at their low
corner, 85 C, 3.0 V) and at ff_hot (ff transistors, low passives, 85 C, 3.0 V). On the schematic
the least range at the crossings was 31.5 % (ss_low), so the cells' extracted capacitance took
about 3 points. Both cases are kept as the unit tests ``crossing-ss-low-range`` and
``crossing-ff-hot-range``, which run sub-band 4 at ``vctrl_lo`` and sub-band 0 at ``vctrl_hi``
on the merged extracted core, and both are listed misses in ``tests/misses.txt``.

One attempt to mend the range was made in a scratch copy of the project and not kept, before
the coil model was written from the drawn coil and before ``chgtol`` was lowered. Every
MIM side was raised by 7 % (25.4, 24.9, 24.5 and 23.95 um to 27.2, 26.65, 26.2 and 25.65 um, unit
1 within 0.6 um of the side that the bias line's spacing allows), which lowers fmin and leaves
fmax nearly where it was. The two crossing tests then read 30.60 % at ss_low and 32.28 % at
ff_hot, but ``signoff run signoff/vco.toml --only spec`` failed. The band run at tt stopped on a
time step too small at unit 4's plate b in sub-band 4 at ``vctrl_lo``, and its deck stopped
there again when it was rerun alone with ngspice without ``rshunt``. The amplitude at ss fell from 0.779 to 0.696 V, the Kvco floor from 24.8 to 22.6
MHz/V and the longest settle rose from 47.9 to 56.5 ns, all still inside their limits. The
larger units also lower every switched unit's Q, so a mend is better sought in the plate
wiring's off-state capacitance, which the range pays for in every sub-band.

What is left
------------

The core stops once the varactors' anode paths are in its netlist (section Resistance
extraction), and every row above holds only on the "c" extraction. Core sizing report, section
Varactor budget, gives the drawn comb unit that meets the anode budget and the re-planned tank
in which it misses only the tuning range at ff. The tuning range misses 30 %
at two crossings (section Crossings). The band shift is over its
3 % aim, although every row holds at tt, ss and ff, because the switch units' plate wiring is
part of the cells.

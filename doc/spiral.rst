Spiral inductors
================

The generator draws octagonal met5 coils with 45-degree corners. ``numtank::spiral_path`` gives
a coil's centre line on the 5 nm grid, and ``numtank::spiral`` paints it in Magic with
``polygon``, which Magic splits into rectangles and diagonal tiles. The model writer and the
checks read the same centre line, so that a coil is described once.

Procedures
----------

=====================================================  ==================================================
procedure                                              gives
=====================================================  ==================================================
``spiral_path style turns radius width spacing``       the centre line from p to n, each met4 run with its
                                                       via4 landings, the boxes a shunt must leave open,
                                                       the ends and the tap, and the length on each metal
``spiral style turns radius width spacing ?options?``  the painted coil, with ``-x``, ``-y``, ``-shunt 0|1``
                                                       and ``-labels 0|1``; it returns the path, the
                                                       bounding box, the label points and the via4 fields
=====================================================  ==================================================

``radius`` is the outer edge's distance from the centre across the flats. Width and spacing are
at least the met5 rule of 1.6 um and must be whole 0.01 um, so that every edge and the crossings
on the axis lie on the grid. The ends ``p`` and ``n`` and the tap ``ct`` are labelled on met5 and
made ports in that order.

Styles
------

A symmetric coil holds whole turns. Its ends sit one pitch either side of the axis on the
bottom flat, and each half climbs its turn to the axis and swaps to the next turn inward through
a 45-degree crossing, on the top and bottom flats in turn. The half that passes under alternates
at each crossing, so both halves carry the same length of met4. The tap lies on the axis of the
inner turn. This is the style that the VCO uses, because its two ends then land on the core's
pads, 54 um apart.

A plain coil takes any multiple of half a turn. It starts at p, one pitch right of the axis on
the bottom flat, runs inward anticlockwise, and a met4 underpass carries its inner end out to a
landing and a short lead that ends at n. For whole turns the landing fits beside p, and for half
turns it lies one pitch above the top flat. The tap is at half the centre line's length, off the
axis. The referenced 3.5-turn coil is drawn this way.

With ``-shunt 1`` a met4 copy of the winding runs under met5, opened where a crossunder passes,
and joined to met5 by via4 along every straight stretch.

Refusals
--------

Each procedure refuses, with one line that begins with ``numtank:`` and before it paints:

* an unknown style or option, an option without its value, and a value that is not a number
  (with a unit, empty, a list or infinite);
* a symmetric coil of a half-turn count (3.5 turns) or of no turns, and a plain coil whose turns
  are not a positive multiple of 0.5;
* a width or spacing under the met5 rule of 1.6 um, or under the met4 rules where met4 is drawn;
* a width or spacing that is not a whole 0.01 um, and a radius or centre off the grid;
* an inner opening that closes, and a radius too small for the crossings or the underpass.

``tests/spiral.test`` holds a case for each, just past and just inside each rule.

Model
-----

``models/coil_model.tcl`` writes the coil's pi model from the drawn centre line:

.. code-block:: sh

   tclsh models/coil_model.tcl -style symmetric -turns 3 -radius 205 -width 25 -spacing 2 -shunt 1 -output build/models/coil.spice

L comes from the current-sheet formula. The DC R counts the met5 and met4 squares along the
centre line and the via4 cuts of every landing with Magic's sheet and cut resistances (met5
0.029, met4 0.047 ohm/sq, via4 0.38 ohm a cut), so that a comparison with an extraction tests
geometry. Corners follow the kit's res-corner ratio and tc1, and a skin term and a
current-crowding term are added at frequency. C comes from Magic's extraction coefficients for
met5 and met4 to substrate and between windings. doc/reports/coil.rst gives the VCO coil's
figures.

Sweep
-----

``cells/spiral_sweep.tcl`` lists the 12 coils and ``cells/spiral_cells.tcl`` draws them. All 12
are clean in Magic's DRC and KLayout's full deck in ``signoff run signoff/spiral.toml``, and
``checks/spiral_recognition.tcl`` finds each from its labelled ends and tap on its winding and
matches its measured style, turns, radius, width and spacing with its schematic instance.

The library figures below were printed by ``models/coil_model.tcl`` for each coil, and the sum
and its error by ``tclsh checks/inductor_bench.tcl`` with the 12 cells. The sum is the
partial-inductance (Greenhouse) sum over the segments that ``checks/spiral_segments.tcl`` reads
from the built GDS, computed by ``crosscheck/coil_filaments.py greenhouse``.

=================  =========  ======  ====  =====  =====  =====  ========  ========  =======  ======
cell               style      turns   R     W      S      shunt  L (nH)    sum (nH)  L error  R_dc
                                      (um)  (um)   (um)                                       (ohm)
=================  =========  ======  ====  =====  =====  =====  ========  ========  =======  ======
spiral_ref         plain      3.5     150   15     2      no     4.5504    4.3129    5.51 %   5.580
spiral_vco         symmetric  3       205   25     2      yes    4.5504    4.2359    7.43 %   2.595
spiral_plain_t15   plain      1.5     100   10     2      no     0.9108    0.9027    0.90 %   2.758
spiral_plain_t25   plain      2.5     150   15     2      no     2.9338    2.8037    4.64 %   4.273
spiral_plain_t45   plain      4.5     150   10     2      no     8.1000    7.6295    6.17 %   10.912
spiral_plain_r200  plain      3.5     200   15     2      no     7.3858    6.9960    5.57 %   7.822
spiral_plain_w8    plain      3.5     150   8      2      no     6.4257    6.0349    6.48 %   11.399
spiral_plain_s4    plain      3.5     150   15     4      no     4.2576    4.0249    5.78 %   5.480
spiral_sym_t2      symmetric  2       150   15     2      no     2.1308    1.9453    9.54 %   3.461
spiral_sym_t4      symmetric  4       205   15     2      no     9.2010    8.6646    6.19 %   9.028
spiral_sym_s5      symmetric  3       205   25     5      no     4.2923    4.0208    6.75 %   3.861
spiral_sym_r250    symmetric  3       250   20     2      yes    7.2585    6.7291    7.87 %   4.133
=================  =========  ======  ====  =====  =====  =====  ========  ========  =======  ======

Every L lies within the 10 % of the specification, and the library reads 0.9 to 9.5 % above the
sum. The sum projects each 45-degree segment onto the other's direction, which sets the
mutual inductance of those pairs low, so part of that excess is the sum's. The model writer's
port capacitance of the same coils runs from 54.87 fF (spiral_plain_t15) to 429.41 fF
(spiral_sym_r250).

One point of each figure is worked by hand in ``tests/inductor_bench.test``: L of a small coil
from the current-sheet formula with its constants written out, and R_dc from a count of squares
and via4 cuts. ``tests/coil_model.test`` counts the squares and landings of a 2-turn coil by
hand (3.4603 ohm).

What is not measured
--------------------

The DC R of the sweep is not compared with Magic's. Magic 8.3.629's extresist crashes when both
ends are ports, and with the ends under one label it misreads 45-degree metal: a metal5 bend with
40 um more diagonal reads 0.0699 ohm more, where the sheet gives 0.1640 ohm. On a whole coil it
joins both ends through one net of 1279 to 3493 inner nodes. ``checks/spiral_resistance.tcl``
therefore refuses to give an R for a coil with 45-degree edges, the resistance row has no value,
and ``inductor-sweep-resistance`` is a listed miss.

signoff's sky130 extraction has no inductor device, and Magic reads a winding as one net that
shorts its ends. LVS and PEX of each coil therefore stay in ``signoff/pending`` with reasons that
start with 'tool:', and the recognition check stands in for LVS. signoff also runs a bench only
on a cell that it can extract, so ``tests/inductor_bench.test`` runs the inductor bench on the
12 coils and judges it against the specification's 12 points and 10 %.

Recognition reads the labelled terminals and the drawn winding, not the kit's inductor marker
(82/24) and terminal layers (82/26 to 82/28). Magic's sky130A technology has no type for them, so
they could only be added to the GDS after Magic writes it, and the terminals and winding that
the check reads are already the drawn metal that carries the current.

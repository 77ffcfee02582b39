Layout check
============

RC extraction cannot see a missing guard ring, a misplaced finger or a row end
without a dummy, so the pair cells and the bank cells are also measured by
``checks/layout_check.tcl``. You run it from the project root on built layouts::

    tclsh checks/layout_check.tcl pair_n:p pair_p:n,p
    tclsh checks/layout_check.tcl switch_unit_1:rows bank:rows

Each argument names a cell and how to read it. ``CELL:RINGS`` reads a
cross-coupled pair, and RINGS lists the rings it must have, ``p`` for a P+ ring
and ``n`` for an N+ ring. ``CELL:rows`` reads a cell without a pair, such as a
switch unit or the bank. It measures every finger row and every ring that the
cell draws. You may mix both kinds of argument in one run. The check prints the
lines of each cell and then the figures that a specification judges.

=====================  =======================================================
figure                 meaning
=====================  =======================================================
centroid_offset_nm     distance between the centroids of device A and device
                       B, the worst over the pair cells, printed only when
                       the run holds a pair cell
missing_dummies        row ends whose end finger is not a dummy, summed
ring_gaps              openings over every ring layer of every ring, summed
=====================  =======================================================

The pair specification runs the first form as the ``layout`` bench of
``signoff/pair.toml``. The bank cells are read with this command::

    tclsh checks/layout_check.tcl switch_unit_1:rows switch_unit_2:rows switch_unit_3:rows switch_unit_4:rows bank:rows

Fingers and devices
-------------------

The GDS is read directly for geometry, and Magic extracts the same file for
connectivity. Node names that Magic joins with an ``equiv`` record are one net.
Every extracted transistor is placed on the gate region (poly over diffusion)
under its position, and the gate region's area centroid is the finger's
position. The order string of the generator is never read.

A row is one connected piece of diffusion, and its end fingers are the leftmost
and the rightmost gate regions on it. A finger that is narrower than the others
therefore stays in its row. In a pair cell, an end finger whose gate is on one
of its own diffusion nets is tied. The source is the one diffusion net that
every other finger shares, and a tied end finger with its gate on the source is
a dummy. A tied end finger with its gate on a drain is neither a dummy nor a
device.

Every finger inside a row belongs to the device of its gate net, even when its
gate is on one of its own diffusions. This matters when a dummy gate is
deleted, because the source then runs into drain A and the B gates land on the
source. The untied fingers must form exactly two devices by gate net, and each
device's centroid is the area-weighted mean of its fingers. Each row end whose
finger is not a dummy counts one.

Under ``signoff`` the check also reads ``$SIGNOFF_NETLIST`` and fails when the
extracted netlist holds a different number of transistors for the cell than the
layout does, so the figures always belong to the circuit under sign-off.

Other devices
-------------

A transistor is a device record whose model is an nfet or a pfet of the kit,
the same models that the netlist count takes. Every other record, such as a MIM
or a poly resistor, is not measured. The check still reads it and fails when it
has an unknown class, a bad position, too few words for its class, or terminal
fields that do not make whole terminals. The cell's lines name the models left
out and their counts, so you can see what was not measured.

Rows
----

A cell read with ``CELL:rows`` has its rows found as above, one for each
connected piece of diffusion. Each row that holds a transistor gets one line,
with its box, its finger count and its ends. A row is all nfet or all pfet,
and a row of both or of another transistor stops the check.

A row of two or more fingers is a finger row and must end in a dummy at each
end. An end finger is a dummy when its gate is on the transistor's body net,
which Magic records as the substrate of each device, because such a gate holds
the finger off whatever its diffusions carry. An end finger whose gate is on
one of its own diffusions is also a dummy when that net is the one diffusion
net that every active finger of the row shares, as in a pair. Every other end
finger counts one missing dummy, so an end that the check cannot prove off
fails rather than passes. A finger row whose fingers are all dummies stops the
check.

A row of one finger is a single device. It is listed as such and asks for no
dummy. A lone finger has no neighbour in its row whose edge conditions it must
share, so an end dummy would match it to nothing. In a switch unit the single
fingers are the two plate shunts and the four transistors of the gate driver.
None of them is a matched device. The shunts hold the plates at ground and the
inverters switch from rail to rail, so neither relies on matching another
device. The one finger row of a switch unit is the series switch,
``D A x20 D``, and it must carry both dummies.

Rings
-----

A tap ties nothing without its implant, so the ring of each kind is the tap
diffusion cut to that kind's implant (psdm for ``p``, nsdm for ``n``). The N+
ring is also cut to the N-well, and the P+ ring has any part inside an N-well
removed. For the ring layers tap, licon, li and metal 1, the shapes that
overlap the cut tap are rasterised on the grid of their own edges. A layer is
closed when every device diffusion is cut off from the outside, where shapes
connect only through edges and the outside leaks through corners. An open
layer counts one gap for each separate piece, and a layer or a ring that is
missing counts one gap a layer.

The N-well must lie under the whole N+ ring. Each separate piece of N+ tap
outside the well counts one gap, shown as ``well`` in the cell's line, so a
well pulled back inside the ring's outer edge is caught even though the ring
that remains inside the well is closed.

Licon is a row of cuts, so each cut is grown by 0.22 um before the test. Magic's
cut arrays leave up to 0.4 um between cuts where contact tiles meet, while one
missing cut in a row of 0.34 um pitch leaves 0.51 um.

A cell read with ``CELL:rows`` holds several rings, so each is measured on its
own. A ring is one connected piece of tap that carries the implant of its kind,
and it holds every row whose box lies inside its own box. Its layers are tested
as above around those rows only, and its N+ tap outside the N-well counts as
above. An nfet row must lie in a P+ ring and a pfet row in an N+ ring. A row
that no ring of its kind holds counts 4 gaps, one a ring layer, as a missing
ring does. A piece of tap whose box holds no row is listed as around no row and
not measured, because a ring that has lost its row has already made that row
count.

In a switch unit you see four rings. The P+ ring of the switch holds the switch
row and both shunts. Each inverter of the driver draws its nfet inside a closed
P+ ring, and the two pfets sit in N+ rings that share one side, which makes one
piece of N+ tap with two holes inside one N-well.

Failures
--------

A missing, garbled or cut-short GDS, a cell with instances, a path or node
element in the cell, a record type outside the GDSII table, a slanted edge, an
unreadable device record, a device with no gate region under it, a third gate
net in a pair, a row of mixed types or without an active finger, a netlist that
does not match, or any Magic error stops the check with a message and a
non-zero exit. No figure is printed then. Paths are refused rather than
skipped, because a ring side drawn as a path would otherwise vanish from the
ring test.

Hand values
-----------

The tests in ``tests/layout_check.test`` draw their cases from plain box and
paint commands (``tests/cases/layout_cases.tcl``) and compare each figure with a
hand value. Implant and well cuts are made in the written GDS, because Magic
cannot paint a tap without its implant. An exact ABBA row gives 0 nm. Moving one
of two A fingers by the 1 um pitch moves the A centroid by 500 nm, and moving
it by 15 nm gives 7.5 nm, just past the 5 nm limit. In the planted fault
``moved_finger`` one of 8 A fingers of ``pair_n`` moves by its 0.87 um pitch,
and the check printed 108.8 nm against the hand value of 870 / 8 = 108.75 nm
(run of ``tclsh checks/layout_check.tcl`` on the patched copy).

The same test file also builds the four pair cells and cuts mutated copies of
them (``tests/cases/layout_mutants.tcl``). The figures below were printed by
``tclsh tests/all.tcl -file layout_check.test``.

=====================================================  =====================
case                                                   printed
=====================================================  =====================
drawn row, one A finger 0.5 um narrower from the top   239.6 nm, hand value
                                                       3 sqrt(5) / 28 um
drawn row, one A finger 5 nm narrower                  2.3 nm, 0 dummies
                                                       missing
``pair_n``, first A finger 1 um narrower               80.4 nm, hand value
                                                       hypot(54.8, 58.8) nm
drawn cross-coupled row, right dummy gate deleted      0.0 nm, 1 dummy
                                                       missing
``pair_n``, right dummy gate deleted                   0.0 nm, 1 dummy
                                                       missing
P+ implant cut across 2 um of one ring side            2 gaps (tap, licon)
drawn P+ ring, 10 nm implant slot                      1 gap (tap)
P+ implant kept only within 1 um of the corners        8 gaps (4 tap,
                                                       4 licon)
N+ implant cut across 2 um of one ring side            2 gaps (tap, licon)
N-well slot across the N+ ring                         3 gaps (tap, licon,
                                                       well)
``pair_p``, N-well 0.1 um inside the N+ ring           1 gap (well)
drawn N+ ring, N-well ending at the ring's outer edge  0 gaps
=====================================================  =====================

Bank cells
----------

The bank cells were built by ``make all`` and read with the bank command above.
It printed these figures for each cell.

=================  ===========  ====  ===========  ======  =====  =======  ====
cell               transistors  rows  finger rows  single  rings  missing  gaps
                                                   rows           dummies
=================  ===========  ====  ===========  ======  =====  =======  ====
``switch_unit_1``  28           7     1            6       4      0        0
``switch_unit_2``  28           7     1            6       4      0        0
``switch_unit_3``  28           7     1            6       4      0        0
``switch_unit_4``  28           7     1            6       4      0        0
``bank``           112          28    4            24      16     0        0
=================  ===========  ====  ===========  ======  =====  =======  ====

Each switch unit also lists 2 MIMs and 2 xhigh_po resistors as not measured,
and the bank lists 8 of each. The test file ``tests/layout_bank.test`` builds
the four units and the bank, runs the same command on them, and cuts mutated
copies of ``switch_unit_1`` (``tests/cases/layout_bank_mutants.tcl``). The
figures below were printed by ``tclsh tests/layout_bank.test``. The dummy is
cut away with its gate, the diffusion under it and its outer strip.

======================================================  ======================
case                                                    printed
======================================================  ======================
switch row without its left dummy finger                1 dummy missing, 27
                                                        transistors, the row
                                                        starting 0.87 um
                                                        further right
west side of the switch ring removed in every layer     4 gaps (tap, licon,
                                                        li, met1)
P+ implant slot 10 nm wide across the switch ring       1 gap (tap)
N+ implant cut over 1 um of the driver's N+ ring        2 gaps (tap, licon)
driver's N-well 0.1 um inside its N+ ring               1 gap (well)
second inverter's P+ ring without tap and contacts      4 gaps, its nfet row
                                                        in no P+ ring
======================================================  ======================

The drawn cases of ``tests/layout_check.test`` are also read as rows. The exact
row gives 0 and 0 with no centroid line, a row without its right dummy gives 1,
a ring side missing in every layer gives 4, and a PMOS row whose N+ ring has
lost its tap gives 4.


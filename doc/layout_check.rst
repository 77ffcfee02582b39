Pair layout check
=================

RC extraction cannot see a missing guard ring, a misplaced finger or a row end
without a dummy, so the pair cells are also measured by
``checks/layout_check.tcl``. You run it from the project root on built layouts::

    tclsh checks/layout_check.tcl pair_n:p pair_p:n,p

Each argument names a cell and the rings it must have, ``p`` for a P+ ring and
``n`` for an N+ ring. The check prints one line for each cell and then the three
figures that the pair specification judges.

=====================  =======================================================
figure                 meaning
=====================  =======================================================
centroid_offset_nm     distance between the centroids of device A and device
                       B, the worst over all cells
missing_dummies        row ends whose end finger is not a dummy, summed
ring_gaps              openings over every ring layer of every ring, summed
=====================  =======================================================

Fingers and devices
-------------------

The GDS is read directly for geometry, and Magic extracts the same file for
connectivity. Node names that Magic joins with an ``equiv`` record are one net.
Every extracted transistor is placed on the gate region (poly over diffusion)
under its position, and the gate region's area centroid is the finger's
position. The order string of the generator is never read.

A row is one connected piece of diffusion, and its end fingers are the leftmost
and the rightmost gate regions on it. A finger that is narrower than the others
therefore stays in its row. An end finger whose gate is on one of its own
diffusion nets is tied. The source is the one diffusion net that every other
finger shares, and a tied end finger with its gate on the source is a dummy. A
tied end finger with its gate on a drain is neither a dummy nor a device.

Every finger inside a row belongs to the device of its gate net, even when its
gate is on one of its own diffusions. This matters when a dummy gate is
deleted, because the source then runs into drain A and the B gates land on the
source. The untied fingers must form exactly two devices by gate net, and each
device's centroid is the area-weighted mean of its fingers. Each row end whose
finger is not a dummy counts one.

Under ``signoff`` the check also reads ``$SIGNOFF_NETLIST`` and fails when the
extracted netlist holds a different number of transistors for the cell than the
layout does, so the figures always belong to the circuit under sign-off.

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

Failures
--------

A missing, garbled or cut-short GDS, a cell with instances, a path or node
element in the cell, a record type outside the GDSII table, a slanted edge, a
device with no gate region under it, a third gate net, a netlist that does not
match, or any Magic error stops the check with a message and a non-zero exit.
No figure is printed then. Paths are refused rather than skipped, because a
ring side drawn as a path would otherwise vanish from the ring test.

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

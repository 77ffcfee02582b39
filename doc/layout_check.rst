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
connectivity. Every extracted transistor is placed on the gate region (poly over
diffusion) under its position, and the gate region's area centroid is the
finger's position. The order string of the generator is never read.

A finger whose gate is on one of its own diffusion nets is tied. The source is
the one diffusion net that every untied finger shares, and a tied finger with
its gate on the source is a dummy. A tied finger with its gate on a drain is
neither a dummy nor a device. The untied fingers must form exactly two devices
by gate net, and each device's centroid is the area-weighted mean of its
fingers. Rows are grouped by finger height, and each row end whose finger is not
a dummy counts one.

Under ``signoff`` the check also reads ``$SIGNOFF_NETLIST`` and fails when the
extracted netlist holds a different number of transistors for the cell than the
layout does, so the figures always belong to the circuit under sign-off.

Rings
-----

The ring of each kind is the tap diffusion under that kind's implant. For the
ring layers tap, licon, li and metal 1, the shapes that overlap the ring's tap
are rasterised on the grid of their own edges. A layer is closed when every
device diffusion is cut off from the outside, where shapes connect only through
edges and the outside leaks through corners. An open layer counts one gap for
each separate piece, and a layer or a ring that is missing counts one gap a
layer.

Licon is a row of cuts, so each cut is grown by 0.22 um before the test. Magic's
cut arrays leave up to 0.4 um between cuts where contact tiles meet, while one
missing cut in a row of 0.34 um pitch leaves 0.51 um.

Failures
--------

A missing, garbled or cut-short GDS, a cell with instances, a slanted edge, a
device with no gate region under it, a third gate net, a netlist that does not
match, or any Magic error stops the check with a message and a non-zero exit.
No figure is printed then.

Hand values
-----------

The tests in ``tests/layout_check.test`` draw their cases from plain box and
paint commands (``tests/cases/layout_cases.tcl``) and compare each figure with a
hand value. An exact ABBA row gives 0 nm. Moving one of two A fingers by the
1 um pitch moves the A centroid by 500 nm, and moving it by 15 nm gives 7.5 nm,
just past the 5 nm limit. In the planted fault ``moved_finger`` one of 8 A
fingers of ``pair_n`` moves by its 0.87 um pitch, and the check printed
108.8 nm against the hand value of 870 / 8 = 108.75 nm (run of
``tclsh checks/layout_check.tcl`` on the patched copy).

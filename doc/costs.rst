Simulation costs
================

CI runs every signoff configuration and ``make schematic`` on a 2-core machine within 60
minutes, and the simulated work must stay under 45 minutes of those 2 cores. The table counts
each simulation that CI runs and its measured time on one ngspice thread. Renew it whenever a
bench, a netlist or a fault changes.

The seconds were measured by rerunning each deck that the runs wrote (``run.sp`` with its
``cells.spice`` and signoff's ``.spiceinit``) with ``ngspice -b``, four at a time on an 8-core
machine, with the options of ``signoff/vco.toml`` (``gmin=1e-10 trtol=1 rshunt=1e15 chgtol=1e-16``). Each row
times the slowest corner, or the slowest of four mismatch samples, and counts it at every corner
or sample. A startup run holds three transients of 300 ns, a startup_mc sample one transient of
200 ns, and a band or kvco run ten transients of 50 ns, one for each sub-band at each of its two
control points, each band transient after an .ac sweep of 101 points. The bank row is the time
that ``signoff run signoff/bank.toml`` reported for its two decks and posts at one corner.

================================================  =====  ==========  ===========
run                                               count  s each      CPU seconds
================================================  =====  ==========  ===========
startup at tt, ss or ff, extracted                3      40.2        121
startup_mc sample at tt, extracted                40     6.0         240
band at tt, ss or ff, extracted                   3      32.0        96
kvco at tt, ss or ff, extracted                   3      32.0        96
faults: the clean copy's benches, extracted       1      553         553
faults: narrow_pair startup, two entries          6      27.2        163
faults: open_band_gate band, two entries          6      107.9       647
startup at tt, ss or ff, schematic                3      65.6        197
startup_mc sample at tt, schematic                40     8.8         352
band at tt, ss or ff, schematic                   3      43.0        129
kvco at tt, ss or ff, schematic                   3      45.0        135
switch_ac and varactor_ac, extracted              3      2.1         6
unit tests: startup at ss, anode netlist          1      22.0        22
unit tests: kvco at tt or ff, anode netlist       2      109.8       220
unit tests: crossing starts, extracted            4      13.0        52
unit tests: junction sidewall and stand-in decks  6      0.3         2
total                                                                3011
================================================  =====  ==========  ===========

On 2 cores the total is about 25 minutes, against the 45-minute budget. The anode netlist is
the merged core with the varactor bank's "rc" extraction put in (``tests/anode_path.test``). On
it the core dies, and its kvco run at ff takes more than three times as long as on the merged
netlist. The
crossing starts are the single 300 ns decks of ``tests/crossings.test``, which run without
signoff's ``.spiceinit``. The ff runs are the
slowest since ``chgtol`` was lowered to 1e-16 C and the coil model was written from the drawn coil
(they took 17.6 to 28.6 s on the merged netlist before). The spiral configuration simulates
nothing. The faults check first
reruns every bench on a clean copy, then only the bench of each entry's row on its faulted copy.
The open gate's band runs take signoff's own extraction of the faulted layout, one instance a
finger, because ``signoff extract`` refuses a layout that does not match its schematic, so they
take about three times as long as the band runs on the merged netlist.

The benches on the extracted core run Magic's netlist with its identical parallel fingers merged
(``benches/merge_fingers.tcl``). Magic writes each of the core's 283 transistor fingers as an
instance of its own, and each instance of a kit transistor carries its own copy of the model, so
the netlist as extracted took 3.3 times as long for the three startup transients at tt (78.7 s
against 24.2 s, run side by side without signoff's ``.spiceinit``) and, in the last costed table
before the merge, 73.7 s a mismatch sample, whose instances each draw their own model
parameters. The merged netlist holds 81 instances and the same 201 capacitors. On that startup
deck at tt the two netlists gave the same amplitude (1.606 V in sub-band 4 at mid-control) and
settle time (24.3 ns) and supply currents within 0.03 % (4.9809 against 4.9793 mA at
``vctrl_lo``).

The truncation tolerance of 1 doubled the band and kvco runs on the schematic (23 to 27 s each
with the default of 7). The start-up transients grew from 120 ns to 300 ns (startup_mc to 200
ns) when the start-up post began to refuse an envelope that still slopes, because the
varactor's inner nodes, lifted through their coupling MIMs by the supply ramp, take about 250 ns
to discharge through their bias resistors. Tables before this one were timed without
signoff's ``.spiceinit`` (which sets ``ngbehavior=hsa``) and on a busier machine, and gave the
schematic's benches 1260 CPU seconds.

With "rc" one 60 ns startup transient of the core took 741 s.

Simulation costs
================

CI runs every signoff configuration, ``make schematic`` and the unit tests on a 2-core machine
within 60 minutes, and the simulated work must stay under 45 minutes of those 2 cores. The table
counts each simulation that CI runs and its measured time on one ngspice thread. Renew it
whenever a bench, a netlist or a fault changes.

The seconds were measured by rerunning each deck that the runs wrote (``run.sp`` with its
``cells.spice`` and the run's ``.spiceinit``, found through ``SPICE_USERINIT_DIR``) with
``ngspice -b``, four at a time on six cores of an 8-core machine while a CI run held the other
two, with the options of ``signoff/vco.toml`` (``gmin=1e-10 trtol=1 rshunt=1e15 chgtol=1e-16``),
to which ``benches/startup_mc.sp`` adds ``noopiter``. Each row times the slowest corner, or the
slowest of mismatch samples 1 to 4, and counts it at every corner or sample. A startup run holds
three transients of 300 ns, a startup_mc sample one transient of 200 ns, and a band or kvco run
ten transients of 50 ns, one for each sub-band at each of its two control points, each band
transient after an .ac sweep of 101 points. The bank row times the switch_ac and varactor_ac
decks of ``signoff run signoff/bank.toml`` together at one corner. The short decks that the
unit tests write and delete were written again from the tests' own procedures.

On the extracted core's "c" netlist ngspice stops on the sidewall of the combs' junctions. A
transient that stops on a time step too small ends there, and the deck goes on to the next one.
In every band run, on the merged netlist and on the open gate's faulted copy alike, the
transient at ``vctrl_lo`` stops within 3.2 ns in each sub-band. In the startup runs at tt and
ff, and in the narrow_pair copy's at ff, the transient in sub-band 4 at ``vctrl_lo`` stops
between 33 and 70 ns. Those rows are timed as far as the decks ran, so they will grow once the
runs go through. Every other deck in the table ran to its end.

================================================  =====  ==========  ===========
run                                               count  s each      CPU seconds
================================================  =====  ==========  ===========
startup at tt, ss or ff, extracted                3      36.7        110
startup_mc sample at tt, extracted                40     6.4         256
band at tt, ss or ff, extracted                   3      14.2        43
kvco at tt, ss or ff, extracted                   3      28.7        86
faults: narrow_pair startup, two entries          6      33.1        199
faults: open_band_gate band, two entries          6      57.6        346
startup at tt, ss or ff, schematic                3      57.8        173
startup_mc sample at tt, schematic                40     10.8        432
band at tt, ss or ff, schematic                   3      42.3        127
kvco at tt, ss or ff, schematic                   3      52.2        157
switch_ac and varactor_ac, extracted              3      0.6         2
unit tests: band at tt, ss or ff, stand-in        3      31.5        95
unit tests: startup at tt, ss or ff, stand-in     3      45.4        136
unit tests: narrow_pair startup at ss, stand-in   1      15.3        15
unit tests: startup at ss, anode netlist          1      51.8        52
unit tests: kvco at tt or ff, anode netlist       2      68.2        136
unit tests: crossing starts, stand-in             4      9.2         37
unit tests: tuning post kvco decks at tt          2      7.3         15
unit tests: tank admittance at tt                 4      0.5         2
unit tests: junction, stand-in and bank decks     8      0.2         2
total                                                                2421
================================================  =====  ==========  ===========

On 2 cores the total is about 20 minutes, against the 45-minute budget. The ff corner is the
slowest in every row that runs the core at three corners. The faults check plants each entry in
a copy of the project and reruns only the bench of its row there, at every corner. It takes the
clean results from the spec check of the same run, because a project under 3 GB is copied whole.
Past 3 GB it would first rerun every bench on a clean copy, which would add the first four rows
again. The open gate's band runs take signoff's own extraction of the faulted layout, one
instance a finger, because ``signoff extract`` refuses a layout that does not match its
schematic, so they take about four times as long as the band runs on the merged netlist, which
stop in the same transients.

The stand-in netlists are the merged core with each junction's sidewall written as a capacitor
(``benches/sidewall_cap.tcl``). ``tests/standin_rows.test`` and ``tests/standin_faults.test``
take the capacitor at the corner's value, and the crossing starts of ``tests/crossings.test``
take it in the kit's own expression. The crossing starts are single 300 ns decks, which run
without signoff's ``.spiceinit``. ``make schematic`` runs schematics whose junction sidewalls
are written the same way (``build/standin``), and none of its runs stops. The anode netlist is
the merged core with each placed varactor unit's own "rc" extraction spliced in
(``tests/anode_path.test``). On it the core starts at ss, and its startup run at ss takes 1.9
times and its kvco run at ff 2.4 times as long as on the merged netlist.

The tuning post decks of ``tests/tuning_post.test`` run four 50 ns transients of the kvco bench
on the schematic. The tank admittance decks are one-point AC runs of the merged core (twice),
its stand-in and the anode netlist with its resistors shorted, from ``tests/sidewall_cap.test``
and ``tests/anode_path.test``. The last row holds the two junction decks of
``tests/junction_sidewall.test``, the three stand-in capacitor decks of
``tests/sidewall_cap.test`` and the three decks of ``tests/bank.test``. The remaining decks of
the unit tests were not timed and are not in the table: the coil, LC-sum and sizing header decks
and the resistor meshes of the anode path, path resistance and spiral resistance checks. The pair
configuration simulates nothing, and the spiral configuration only solves its coils' resistor
meshes, which were not timed either.

The benches on the extracted core run Magic's netlist with its identical parallel fingers merged
(``benches/merge_fingers.tcl``). Magic writes each of the core's 283 transistor fingers as an
instance of its own, and each instance of a kit transistor carries its own copy of the model.
When the merge was brought in, the netlist as extracted took 3.3 times as long for the three
startup transients at tt (78.7 s against 24.2 s, run side by side without signoff's
``.spiceinit``) and, in the last costed table before the merge, 73.7 s a mismatch sample, whose
instances each draw their own model parameters. On that startup deck at tt the two netlists then
gave the same amplitude (1.606 V in sub-band 4 at mid-control) and settle time (24.3 ns) and
supply currents within 0.03 % (4.9809 against 4.9793 mA at ``vctrl_lo``). Magic's netlist of the
core now holds 427 instances (the fingers, the combs' 124 junctions, 10 MIMs and 10 resistors)
and the merged one 203, with the same 189 capacitors.

The truncation tolerance of 1 doubled the band and kvco runs on the schematic (23 to 27 s each
with the default of 7). The start-up transients grew from 120 ns to 300 ns (startup_mc to 200
ns) when the start-up post began to refuse an envelope that still slopes, because the
varactor's inner nodes, lifted through their coupling MIMs by the supply ramp, take about 250 ns
to discharge through their bias resistors. Older tables, timed without signoff's ``.spiceinit``
(which sets ``ngbehavior=hsa``) on a busier machine, gave the schematic's benches 1260 CPU
seconds.

With the whole core extracted "rc", one 60 ns startup transient took 741 s.

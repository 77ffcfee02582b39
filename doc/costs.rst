Simulation costs
================

CI runs every signoff configuration on a 2-core machine within 60 minutes, and the simulated
work must stay under 45 minutes of those 2 cores. The table counts each simulation that CI runs
and its measured time on one ngspice thread. Renew it whenever a bench changes.

The seconds were measured by running each deck that ``signoff run signoff/vco.toml`` wrote
(``build/signoff/vco/spec/BENCH/RUN/run.sp``) with ``ngspice -b``, four at a time on an idle
8-core machine, with the options of ``signoff/vco.toml``
(``gmin=1e-10 trtol=1``). Each row times the slowest corner measured (ss for startup and band,
tt for kvco) and counts it at every corner. A startup run holds three transients of 300 ns on
the schematic, and a startup_mc sample one transient of 200 ns. The bank row is the time that
``signoff run signoff/bank.toml`` reported for its two decks and posts at one corner.

=======================================  =====  ==========  ===========
run                                      count  s each      CPU seconds
=======================================  =====  ==========  ===========
startup at tt, ss or ff, schematic       3      78.6        236
startup_mc sample at tt, schematic       40     17.4        696
band at tt, ss or ff, schematic          3      57.3        172
kvco at tt, ss or ff, schematic          3      52.0        156
switch_ac and varactor_ac, extracted     3      2.1         6
total                                                       1266
=======================================  =====  ==========  ===========

A band or kvco run holds ten transients of 50 ns, one for each sub-band at each of its two
control points, and each band transient follows an .ac sweep of 101 points. On 2 cores the
total is about 11 minutes, against the 45-minute budget. ``signoff run signoff/vco.toml``
took 158 s of wall time on an idle 8-core machine, ``signoff run signoff/bank.toml`` 143 s
(most of it KLayout's DRC) and ``signoff run signoff/pair.toml`` 46 s.

The truncation tolerance of 1 doubled the band and kvco runs (23 to 27 s each with the
default of 7). The start-up transients grew from 120 ns to 300 ns (startup_mc to 200 ns) when the start-up post began to
refuse an envelope that still slopes, because the varactor's inner nodes, lifted through their
coupling MIMs by the supply ramp, take about 250 ns to discharge through their bias resistors.

The benches on the extracted core are not in CI yet. ``signoff run signoff/vco_layout.toml``
(``make postlayout``) runs them on vco_core extracted with "c", and its decks, timed in the same
way, cost:

=======================================  =====  ==========  ===========
run                                      count  s each      CPU seconds
=======================================  =====  ==========  ===========
startup at tt, ss or ff, extracted       3      241.6       725
startup_mc sample at tt, extracted       40     73.7        2948
band at tt, ss or ff, extracted          3      159.2       478
kvco at tt, ss or ff, extracted          3      154.6       464
total                                                       4615
=======================================  =====  ==========  ===========

That is about 38 minutes on 2 cores, which leaves no room for the unit tests, the other
configurations, DRC and the planted faults within the 60 minutes of CI, so the extracted
benches must be shortened before ``signoff/vco.toml`` takes the layout. The extracted netlist
runs 3 to 4 times slower than the schematic, and the 40 start-up samples take two thirds of
the time. With "rc" one 50 ns transient took 531 to 614 s.

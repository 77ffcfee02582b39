Simulation costs
================

CI runs every signoff configuration on a 2-core machine within 60 minutes, and the simulated
work must stay under 45 minutes of those 2 cores. The table counts each simulation that CI runs
and its measured time on one ngspice thread. Renew it whenever a bench changes.

The seconds were measured by running each deck that ``signoff run signoff/vco.toml`` wrote
(``build/signoff/vco/spec/BENCH/RUN/run.sp``) alone with ``ngspice -b`` on an idle machine,
one at a time. A startup run holds three transients of 120 ns on the schematic.

=======================================  =====  ==========  ===========
run                                      count  s each      CPU seconds
=======================================  =====  ==========  ===========
startup at tt, schematic                 1      19.5        19.5
startup at ss, schematic                 1      15.7        15.7
startup at ff, schematic                 1      25.5        25.5
startup_mc sample at tt, schematic       40     5.1         204
band at tt, schematic                    1      38.4        38.4
band at ss, schematic                    1      25.4        25.4
band at ff, schematic                    1      48.0        48.0
kvco at tt, schematic                    1      32.8        32.8
kvco at ss, schematic                    1      27.5        27.5
kvco at ff, schematic                    1      45.8        45.8
total                                                       483
=======================================  =====  ==========  ===========

A band or kvco run holds ten transients of 50 ns, one for each sub-band at each of its two
control points, and each band transient follows an .ac sweep of 101 points. On 2 cores the
total is about 4.0 minutes, against the 45-minute budget. ``signoff run signoff/vco.toml``
took 72.7 s of wall time on an 8-core machine, and ``signoff run signoff/pair.toml`` 16 s.

These runs are not built or not timed yet: every bench on the extracted core, and the planted
faults of the VCO. A transient of 50 ns costs 2.5 to 4.8 s on the schematic, so the first
extracted run decides the rest.

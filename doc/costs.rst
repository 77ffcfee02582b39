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
startup at tt, schematic                 1      18.0        18.0
startup at ss, schematic                 1      15.0        15.0
startup at ff, schematic                 1      15.5        15.5
startup_mc sample at tt, schematic       40     5.5         222
band at tt, schematic                    1      23.7        23.7
band at ss, schematic                    1      23.0        23.0
band at ff, schematic                    1      24.9        24.9
kvco at tt, schematic                    1      27.4        27.4
kvco at ss, schematic                    1      22.5        22.5
kvco at ff, schematic                    1      24.5        24.5
total                                                       416
=======================================  =====  ==========  ===========

A band or kvco run holds ten transients of 50 ns, one for each sub-band at each of its two
control points, and each band transient follows an .ac sweep of 101 points. On 2 cores the
total is about 3.5 minutes, against the 45-minute budget. ``signoff run signoff/vco.toml``
took 55 s of wall time on an 8-core machine, and ``signoff run signoff/pair.toml`` 16 s.

These runs are not built or not timed yet: every bench on the extracted core, and the planted
faults of the VCO. A transient of 50 ns costs 2.2 to 2.7 s on the schematic, so the first
extracted run decides the rest.

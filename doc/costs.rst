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
total                                                       265
=======================================  =====  ==========  ===========

On 2 cores this is about 2.2 minutes, against the 45-minute budget. The whole of ``make test``
took 1 min 27 s of wall time on an 8-core machine, of which ``signoff run signoff/pair.toml``
took 16 s and ``signoff run signoff/vco.toml`` 46 s.

These runs are not built or not timed yet: band and kvco (30 runs each on the schematic and 30
each on the extracted core), every bench on the extracted core, and the planted faults of the
VCO. A sample of startup_mc at 5.1 s is the cost of one 120 ns transient. The 30 ns band and
kvco transients of the plan are therefore expected near a quarter of that, but the first band
run decides it.

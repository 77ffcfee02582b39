Simulation costs
================

CI runs every signoff configuration on a 2-core machine within 60 minutes, and the simulated
work must stay under 45 minutes of those 2 cores. The table counts each simulation that CI runs
and its measured time on one ngspice thread. Renew it whenever a bench or a netlist changes.

The seconds were measured by running each deck that ``signoff run signoff/vco.toml`` wrote
(``build/signoff/vco/spec/BENCH/RUN/run.sp``, with its ``cells.spice``) with ``ngspice -b``, four
at a time on an 8-core machine, with the options of ``signoff/vco.toml`` (``gmin=1e-10 trtol=1``).
Each row times the slowest corner (ff for all three benches) or the slowest of four mismatch
samples, and counts it at every corner or sample. A startup run holds three transients of 300
ns, and a startup_mc sample one transient of 200 ns. The bank row is the time that
``signoff run signoff/bank.toml`` reported for its two decks and posts at one corner.

=======================================  =====  ==========  ===========
run                                      count  s each      CPU seconds
=======================================  =====  ==========  ===========
startup at tt, ss or ff, extracted       3      30.7        92
startup_mc sample at tt, extracted       40     5.7         229
band at tt, ss or ff, extracted          3      21.0        63
kvco at tt, ss or ff, extracted          3      21.2        64
switch_ac and varactor_ac, extracted     3      2.1         6
total                                                       454
=======================================  =====  ==========  ===========

A band or kvco run holds ten transients of 50 ns, one for each sub-band at each of its two
control points, and each band transient follows an .ac sweep of 101 points. On 2 cores the
total is about 4 minutes, against the 45-minute budget. ``signoff run signoff/vco.toml`` took
69 s of wall time on the 8-core machine, where its checks run side by side (the benches 69 s,
DRC 45 s, LVS 16 s and PEX 11 s).

The benches run Magic's netlist of the core with its identical parallel fingers merged
(``benches/merge_fingers.tcl``). Magic writes each of the core's 283 transistor fingers as an
instance of its own, and each instance of a kit transistor carries its own copy of the model, so
the netlist as extracted took 3.3 times as long for the three startup transients at tt (78.7 s
against 24.2 s, run side by side) and about 13 times as long for a mismatch sample, whose
instances each draw their own model parameters (73.7 s against 5.7 s). The merged netlist holds
81 instances and the same 201 capacitors. On the same startup deck at tt the two netlists gave
the same amplitude (1.606 V in sub-band 4 at mid-control) and settle time (24.3 ns) and supply
currents within 0.03 % (4.9809 against 4.9793 mA at ``vctrl_lo``).

The truncation tolerance of 1 doubled the band and kvco runs on the schematic (23 to 27 s each
with the default of 7). The start-up transients grew from 120 ns to 300 ns (startup_mc to 200
ns) when the start-up post began to refuse an envelope that still slopes, because the
varactor's inner nodes, lifted through their coupling MIMs by the supply ramp, take about 250 ns
to discharge through their bias resistors.

The schematic's runs are not in CI since ``signoff/vco.toml`` took the layout. Timed in the
same way before the move, they cost:

=======================================  =====  ==========  ===========
run                                      count  s each      CPU seconds
=======================================  =====  ==========  ===========
startup at tt, ss or ff, schematic       3      78.6        236
startup_mc sample at tt, schematic       40     17.4        696
band at tt, ss or ff, schematic          3      57.3        172
kvco at tt, ss or ff, schematic          3      52.0        156
total                                                       1260
=======================================  =====  ==========  ===========

With "rc" one 50 ns transient of the core took 531 to 614 s.

Design review
=============

The numtank VCO is a complementary cross-coupled LC oscillator on SKY130
thick-oxide devices, tuned in five sub-bands and aimed at 948 to 1396 MHz, the
specification's stretch rows band_low and band_high, which the extracted core
does not cover yet (936.73 to 1286.86 MHz at tt on the extracted core's sidewall
stand-in, Post-layout report, section Rows on the schematic and on the extracted
core). Before any design work
its plan was broken by working concrete cases through it at the worst corner,
with real loads and parasitics. The table below lists each fault that was found,
with its fix and the test or run that covers it.

Rows DR1 to DR12 are the faults of Design review of the architecture, and their
fixes are part of numtank architecture (sections Design, Sign-off and Budgets)
and the specification. Rows R2-1 to R2-4 come from a second review of the same
plan, and their fixes are rules that the parts will follow when they are
built. A row stays open until the test or run that covers it exists. A row that is
closed on the schematic is held there by ``signoff run signoff/vco.toml``
(items ``ROW/schematic``) and stays open on the extracted core until vco_core
has a layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - DR1
     - At ss the referenced coil's met5 sits at the kit's high corner (0.032 ohm/sq) and 85 C, so it reaches 6.9 ohm, or 8.2 ohm with skin effect. R_p in sub-band 4 falls to 98 to 113 ohm instead of the 160 ohm assumed, and a 120/240 um pair has a margin of 0.92 to 0.94 and never starts.
     - high
     - The core is sized at ss in sub-band 4 with the kit's high R and tc1 in the pi model. The VCO uses a coil of 3 whole turns, 400 to 450 um across and 25 to 30 um wide, a tail near 5 mA, an amplitude target of at least 0.7 V at ss and a start-up margin of 1.8 to 2.0 set from the settling row.
     - ``startup`` at ss in sub-band 4 at mid-control and at ``vctrl_lo``, and the sizing tests ``sizing-margin-spice`` and ``sizing-amplitude-spice`` against one ngspice point each
     - closed on the schematic: ``startup`` at ss gives 0.839 V and 40.0 ns in sub-band 4 at ``vctrl_lo`` with the 3-turn, 410 um coil with the met4 shunt, in runs of 300 ns (doc/reports/sizing.rst)
   * - DR2
     - A 0.7 pF varactor gives 13 MHz/V in sub-band 4 at tt and 11 MHz/V at ff. The 20 MHz/V floor needs a varactor minimum of about 45 % of the tank capacitance at 1396 MHz for any L, so the whole 948 to 1396 MHz band cannot be reached.
     - high
     - The varactor is sized for at least 24 MHz/V in sub-band 4 at ff with the coupling MIM included. Whole-band coverage stays a stretch row, and the sizing procedure reports the top of the band that is left. Coil loss, bank Con/Coff and switched varactor segments are studied and recorded.
     - ``kvco`` at ff, and the Kvco-floor check in the sizing procedure with tests on both sides of the floor
     - closed on the schematic: ``kvco`` gives 27.48 MHz/V in sub-band 4 at ff, and ``sizing-kvco-floor`` accepts a floor 0.1 % under the procedure's Kvco and refuses one 0.1 % over it. The band left at tt is 953.20 to 1360.46 MHz with the drawn junctions of the bank cells (doc/reports/sizing.rst)
   * - DR3
     - With a margin of 2.5 at ss, a pair cut to a third still has a margin of 1.4 to 1.6. It settles in 45 to 60 ns at full amplitude, so the narrow-pair fault is caught only by a weaker design.
     - high
     - The margin is set from the settling row and the Monte Carlo spread, never from the fault. One fault entry is written against settling, and it stays a listed miss if the final margin is above about 2.1.
     - ``narrow_pair`` fault entry, and a sizing test that prints the margin at W/3 at ss
     - closed: 1.405 at ss in sub-band 4 with the pairs' output conductance counted (1.491 without it), from ``sizing::core_margin ss`` at the core's own R_p of 148.7 ohm, chosen from ``startup`` (52.5 ns at ss) and ``startup_mc`` (22.9 to 28.9 ns over 40 samples) before the bank moved into its cells (40.0 ns and 21.5 to 22.6 ns since), with 0.623 for the W/3 pair at the 3 mA it can carry. On the laid-out core the fault is caught on the sidewall stand-in at ss (row DR12).
   * - DR4
     - An open gate on the largest bank unit turns sub-band 4 into a copy of sub-band 3. fmin rises to 1012 to 1026 MHz and the range stays at 31.9 to 32.5 % with no overlap broken, so the fault fails no row.
     - high
     - ``band_step`` (each sub-band at least 30 MHz below the one above, at the top of the control range) joins the tuning-range rows. The fault opens unit 1's gate instead, with one entry against ``band_step`` and one against ``band_overlap`` that is a listed miss where the overlap margin hides it. The patched run must complete.
     - ``open_band_gate`` fault entries
     - open: ``open_band_gate_step`` is a ``tool:`` row in ``signoff/pending``, because the clean core's band runs stop on the kit junction's sidewall and signoff extract refuses the faulted layout, so no sidewall stand-in of it can be written. ``open_band_gate_overlap`` is not caught, because sub-bands 0 and 1 lie on top of each other, and it is listed in ``signoff/pending`` with its figures. The floating gate sits at 0 V through ngspice's ``rshunt`` of 1e15 ohm, which moves no figure of the clean core
   * - DR5
     - A coil that is mirror-symmetric about its ports can hold only whole turns, yet the plan drew the referenced 3.5-turn coil in that style.
     - high
     - The generator has two styles. The symmetric style takes whole turns, is used by the VCO and refuses 3.5 with one clear error. The plain style takes half turns with an underpass and an off-axis tap, and it draws the referenced geometry.
     - generator tests for the refusal and for the referenced coil drawn DRC-clean
     - closed: ``spiral-symmetric-half-turn`` refuses a symmetric coil of 3.5 turns with one line, and the referenced coil is drawn in the plain style (``spiral_ref``), clean in Magic's full rules (``spiral-ref-drc``) and in ``signoff run signoff/spiral.toml`` on Magic and KLayout's full deck
   * - DR6
     - The plan took met5 R from the kit's 0.0275 ohm/sq, while Magic extracts 0.029 ohm/sq and 0.38 ohm per via4 cut. The DC comparison is then off by 5.2 to 5.5 % at every point, so the 5 % row can never pass.
     - medium
     - The model's nominal DC R uses Magic's coefficients, so that the comparison tests squares, bends and vias. Corners scale by the kit's res-corner ratio and temperature by tc1, and the DC comparison carries no temperature or skin term.
     - ``r_error_pct`` at all 12 spiral points, and one point against a hand count of squares
     - open: ``models/coil_model.tcl`` takes the DC R from the drawn squares and via4 cuts with Magic's coefficients, and ``tests/coil_model.test`` matches a hand count of a 2-turn coil (3.4603 ohm). ``r_error_pct`` has no value, because Magic 8.3.629's extresist misreads 45-degree metal (a 10 um metal5 bend with 40 um more diagonal reads 0.0699 ohm more where the sheet gives 0.1640 ohm), and ``inductor-sweep-resistance`` is a listed miss (doc/spiral.rst)
   * - DR7
     - ``lc_error_pct`` read device capacitances by instance name. Extraction renumbers the devices, so ngspice fails and every figure of the tune run is void at every corner.
     - medium
     - C is taken as Im(Y)/w across outp and outn from an .ac run at the operating point, with the spiral model's branch removed. No figure reads a device by name.
     - ``lc_error_pct`` on the band bench at each corner, and one point against the device sum from the schematic run
     - closed on the schematic: ``lc_error_pct`` reads C from Im(Y)/w with the coil's series branch (``coil_branch``) measured alone and taken out, and gives at most 2.54 % at every corner. ``lc-sum-tt`` sums the devices of the schematic's operating point at tt in sub-band 4 at ``vctrl_lo`` (6203.7 fF) and finds Im(Y)/w within 0.01 % of it
   * - DR8
     - The first bench plan needs at least 79 CPU-minutes at 20 s per tune run before DRC, LVS, extraction and faults, which is more than 60 minutes on 2 cores. A reduced ss start-up deck with the kick at t = 0 also stalled at 11.5 ps after 60 s.
     - high
     - Tune is split into ``band`` (vctrl low and high) and ``kvco`` (mid plus and minus 0.1 V), both started from an .ic. Start-up ends near 120 ns with a 100 ps kick at the end of the ramp. A post script checks the model, Monte Carlo runs in sub-band 4 only and stays out of the schematic check, and the costed table of runs is kept under 45 minutes on 2 cores.
     - the time of each signoff run in the CI log, and the costed table of runs
     - closed on the extracted core: doc/costs.rst times every simulation that CI runs, 2735 CPU seconds or about 23 minutes on 2 cores. The benches of ``signoff/vco.toml`` on the merged extracted netlist take 553 of them (startup 40.2 s a run of three 300 ns transients, startup_mc 6.0 s a sample of 200 ns, band and kvco 32.0 s with ``trtol=1`` and ``chgtol=1e-16``), its planted faults 1363, ``make schematic`` 813 and the bank benches 6. Magic's netlist as extracted, one instance a finger, cost 4615 CPU seconds for the benches alone, which did not fit; ``benches/merge_fingers.tcl`` merges identical parallel fingers into one instance with ``m`` and ``mult`` and keeps every capacitor
   * - DR9
     - The switch unit's .ac bench held one plate at AC ground and drove the other. At tt the formula gives Q 41 (R_on 5.27 ohm, 0.632 pF of MIM in series), but the single-ended drive reads Q 5.6, because the plate shunts of about 211 ohm each then carry current to ground, which they never do at the tank's virtual ground. Con/Coff reads 5.2 against 7.5.
     - high
     - The bench drives both top plates in antiphase, as the tank does, and the formula is kept.
     - ``switch_ac`` at tt, ss and ff, and one point of the formula worked by hand in a test
     - closed: ``switch_ac`` drives both top plates in antiphase. On the extracted units ``signoff run signoff/bank.toml`` reads Q_on 37.5 to 42.2 at tt (25.1 to 28.2 at ss) within 1.6 % of the formula at every corner, and ``bank-hand-q-on`` works Q_on = 1 / (w R_on C_on) = 41.60 by hand at 5 ohm
   * - DR10
     - Con/Coff took the off switch's drain capacitance without its junction areas or bias. With drawn junction areas and the plates at the supply the off-state C is 84 fF (ratio 7.5). The kit's default of no junction area gives 56 fF (11.4), and plates read at 0 V give 118 fF (5.3). A schematic without ad, as, pd and ps is also about 112 fF light in sub-band 0.
     - high
     - The junction areas and perimeters come from the drawn geometry at the off-state plate bias, in the formula and on every switch and shunt of the schematics, and count in the schematic-to-extracted budget.
     - ``switch_ac`` ``ratio_error_pct``, and the band shift between the schematic and the extracted core in the post-layout report
     - closed for the units: every switch and shunt of the switch-unit schematics carries its drawn ad, as, pd and ps, and the formula takes the junctions at the supply. The extracted plates also carry about 50 fF of wiring (42 fF of it between the interleaved drain and source strips), which the formula reads from the extracted netlist, so C_off is 121 to 125 fF and Con/Coff 5.0 to 5.5 at tt against 74 fF and 7.9 to 8.7 on the schematic (ratio_error_pct at most 0.25 %). The band shift after extraction is 2.9 % at the bottom and 6.5 % at the top at tt, almost all of it the cells' own plate wiring, and every row still holds (doc/reports/post_layout.rst)
   * - DR11
     - The varactor's Q was to come from the junction's series resistance, which gives about 5e7. With the 1 kohm bias resistor the .ac reads Q 53.6 at tt, 65 at ss and 42 at ff, so the row would fail at every corner.
     - high
     - Q = w R_b C_j (1 + C_j / C_MIM), with the resistor's own capacitance added. The resistor also puts about 3.3 kohm across the tank, about 5 % of its loss, and the sizing report names it.
     - ``varactor_ac`` ``q_error_pct`` at tt, ss and ff
     - closed: on the extracted unit ``varactor_ac`` reads Q 19.49, 25.92 and 13.90 at mid-control at tt, ss and ff, within 0.054 % of the formula, which sums the 62 junctions and takes the unit's extracted wiring behind the MIM, across it and across the unit (Q = w R_b C_inner^2 (C_s + C_out) / C_s^2). The bias resistor of l = 1.0 um (508.2 ohm at tt) puts about 1.23 kohm across the tank, about 12 % of its loss at ss (Core sizing report, section Bank and varactor cells)
   * - DR12
     - A pair cut to a third has a margin of 0.68 at ss, so its envelope dies from 14.7 uV at 10.5 ns to 2.8e-14 V at the end of the run. A dying envelope settles at zero, and 90 % of a final value near zero is met at the kick, which passes the settling row. The plan's high-value tie also never reaches a floating gate, because that gate touches a device.
     - medium
     - The start-up post gives ``settle_ns`` the run's length whenever the envelope has not reached a steady oscillation, and prints the amplitude that it found. A dead, dying, still-growing or modulated envelope completes the run with these figures, while a missing or garbled waveform fails it. The narrow pair gets a second entry against amplitude at ss, and the open gate's level is ngspice's own.
     - the envelope tests ``dead``, ``dying-kick``, ``dying-slow``, ``slow-growing``, ``modulated`` and ``post-dead``, then the ``narrow_pair`` entries against settling and amplitude
     - closed: a kick's response decaying to 1e-14 V prints ``settle_ns = 120.0`` and its amplitude (``dead``, ``post-dead``). Signoff's entries ``narrow_pair_settling`` and ``narrow_pair_amplitude`` are ``tool:`` rows in ``signoff/pending``, because their rows fail without the fault where the start-up runs at tt and ff stop on the kit junction's sidewall. ``tests/standin_faults.test`` plants the narrow pair on the extracted core's sidewall stand-in, where amplitude and settling are missed at ss. The open gate's level is ngspice's own, set by ``rshunt``
   * - DR13
     - Solid junctions' anode paths (48.8, 67.6 ohm) stop the core.
     - high
     - Comb junctions under 0.5 ohm
     - ``tests/anode_path.test``, ``tests/standin_rows.test``
     - open: placed comb units read 0.4651 ohm. With them every row holds except ff range (29.695 %, sidewall stand-in, listed)
   * - R2-1
     - The coil model has no current-crowding term and R is compared only at DC. For the met4-shunted 28 um coil with 2 um gaps at ss the model gives 4 ohm and Q 7.4 at 948 MHz, but crowding (1 + 0.1 (f/fcrit)^2 with fcrit near 355 MHz, a factor of 1.7) gives 5.3 ohm and Q 5.6, so a simulated 0.7 V is about 0.53 V on silicon.
     - high
     - The coil R model gets a current-crowding term that depends on width, spacing and sheet resistance. The term is checked at 948 and 1396 MHz against a filament split of each trace in the numpy cross-check script.
     - the crowding comparison at 948 and 1396 MHz in the numpy cross-check script, then ``startup`` at ss in sub-band 4
     - closed for the VCO coil: ``coil-filaments-vco-ss-948`` and ``-1396`` compare the model's term with a filament split at ss (1.132 against 1.135 and 1.197 against 1.212). The case held for the missing term, but three turns around a large opening crowd far less than the usual estimate, so the factor is 1.13 to 1.21 and not 1.7. The spiral generator's own model is not built yet
   * - R2-2
     - Start-up runs only at mid-control, although amplitude and start-up are worst at low control voltage. At ss in sub-band 4 with vctrl at 0.3 V the varactor adds about 0.6 pF to a 5.3 pF tank and R_p falls about 10 %, so 0.64 V at mid-control becomes about 0.58 V. The band bench cannot see it because it presets the swing and only counts zero crossings.
     - high
     - Startup also runs in sub-band 4 at ``vctrl_lo`` at every corner, and the amplitude and settling rows are held on the worst run.
     - ``startup`` in sub-band 4 at ``vctrl_lo`` at tt, ss and ff
     - closed on the schematic: the run at ``vctrl_lo`` is the worst for amplitude and settling at every corner (0.839 V and 40.0 ns at ss against 0.962 V and 36.5 ns at mid-control)
   * - R2-3
     - The varactor's inner nodes are biased through resistors behind the MIM and settle in about 120 ns (about 12 pF with 10 kohm), while a run lasts 30 ns. At ff in sub-band 4 with a 1.6 V peak preset, the junctions start about 0.6 V off bias, so Kvco reads about 10 % high (a true 19 MHz/V prints 21) and the overlap is wrong. The FFT check agrees because it reads the same waveform.
     - medium
     - The band and kvco transients preset the swing as coil current, with outp equal to outn and the varactor inner nodes at their DC bias. A run whose frequency or amplitude still drifts between an early and a late window fails.
     - the drift check between an early and a late window in ``band`` and ``kvco``
     - closed on the schematic: both benches preset 40 mA in the coil with outp equal to outn and the inner nodes at DC, and fail a run whose halves of 20 to 50 ns differ by more than 0.3 % in frequency or 3 % in amplitude (``band-post-drift``, ``tuning-drift-*``). The residual error is 0.13 % at ss in sub-band 4 at ``vctrl_lo`` against a 150 ns run
   * - R2-4
     - The supply ramps from 0 V while the 50 uA into ibias is constant, so the initial operating point has the mirror gate at about 1.1 V before the supply exists. On silicon a 5 pF filter on that gate takes 5 pF x 1.1 V / 50 uA = 110 ns to charge, which misses the specification's 100 ns while the bench prints 30 to 40 ns.
     - high
     - The reference current ramps from 0 to 50 uA with the supply in startup and startup_mc, and the mirror gate starts at 0 V.
     - ``settle_ns`` from ``startup`` and ``startup_mc`` with the ramped reference
     - closed on the schematic: the case held. With the ramped reference and the first tail unit of 8/1 um (800 um2 of tail gate), sub-band 4 at ss had not settled after 120 ns at three of its four control points in the sizing study. The tail unit is now 4/0.5 um with the same W/L, and sub-band 4 settles in 40.0 ns or less at ss

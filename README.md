# numtank

numtank is a Tcl package for Magic 8.3 that draws the cells an LC oscillator needs on SKY130 thick-oxide devices (nfet_g5v0d10v5 and pfet_g5v0d10v5 at 3.3 V). Every shape is painted with Magic's box and paint commands on the kit's layer types, and no kit generator or kit cell is used. The library is proven by one VCO for the DVB-H local oscillator, which is still being built. The VCO aims at 948 to 1396 MHz, the specification's stretch rows band_low and band_high, which the extracted core does not cover yet (Post-layout report, section Rows on the schematic and on the extracted core). Its core is drawn, with comb varactor junctions whose anode path meets its 0.5 ohm budget. CI holds its rows on its capacitance-only extraction, on a stand-in of the junctions' sidewall where ngspice stops on the kit's, and holds its start-up at ss and its Kvco at tt and ff on the netlist that keeps each anode's drawn path. The tuning range at ff is 29.695 % against 30 % (design item `vco:spec:tuning_range`). The generator draws the coils, and the whole VCO with its spiral is not assembled yet.

## What you need

| tool | used for |
|---|---|
| Magic 8.3 with the sky130A kit under `$PDK_ROOT` | drawing, extraction, the layout check |
| netgen, ngspice, KLayout | LVS, simulation and DRC, through `signoff` |
| `signoff` | the project's sign-off command; only a last line of `SIGNOFF PASS` is signed off |
| tclsh 8.6 with tcltest, GNU make, patch, git | the build, the unit tests and the planted faults |
| python3 with NumPy | the coil's filament cross-check |

On Debian the tclsh row installs with `apt-get install tcl make patch git`, and NumPy with `python3 -m pip install numpy`. Magic, netgen, ngspice, KLayout, the kit and `signoff` are expected on the machine.

## Commands

    make          # builds every layout (build/gds) and netlist
    make test     # unit tests, then signoff run on every configuration

`make test` runs `signoff run signoff/NAME.toml` for each configuration and prints its wall time. A run that ends in `SIGNOFF OPEN` has failed only on rows of `signoff/pending`, which lists everything not met or not built yet, with its reason. Only `SIGNOFF PASS` as the last line means the configuration is signed off.

## Using the package

Inside Magic (`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`):

    lappend auto_path /path/to/numtank/numtank
    package require numtank
    numtank::cross_pair nfet_g5v0d10v5 15 0.5 "D A B B A A B B A D"

All sizes are in um on the 5 nm grid. Each procedure checks its inputs before it paints anything and refuses a bad one with a single line that begins with `numtank:`.

| procedure | draws |
|---|---|
| `finger_row kind width length order ?x y? ?top_gates?` | one row of thick-oxide fingers with shared diffusion, contacts to metal 1 on every strip, and a poly contact on each gate, above the row for the letters in `top_gates` and below it for the others |
| `guard_ring kind x0 y0 x1 y1` | a closed tap ring (`p` for P+ substrate, `n` for N+ in its own N-well) with licon, li, mcon and metal 1 along its whole length |
| `cross_pair kind width length order ?x y?` | a cross-coupled pair in one common-centroid row, with its buses, cross-coupling and rings, and the ports labelled on metal |
| `via_stack via x0 y0 x1 y1` | a via1 or via2 area with both metals |
| `tail_mirror count width length ?x y?` | a current mirror of `count` units and one reference unit at the row's centre, with end dummies, tail and vss buses on metal 2 and a P+ ring |
| `mim_cap side x y ?height?` | one cap_mim_m3_1, a square or side by height um, the top plate at (x, y), its met3 bottom plate and the via3 field to a met4 plate |
| `junction side x y` | one diode_pw2nd_05v5 square contacted up to metal 2, inside a P+ ring |
| `striped_junction width length stripes rows x y` | one diode_pw2nd_05v5 as rows of N+ stripes in a closed grid of contacted P+ tap, the anode on metal 1 bars between the rows and collectors at both sides, each stripe's cathode tied to a metal 2 strap along its row that reaches past both collectors |
| `comb_junction width length stripes x y ?toward?` | one diode_pw2nd_05v5 as a row of long N+ stripes between P+ tap strips, each contacted along its whole length to a metal 1 finger, the tap fingers joined by an anode bus on one side of the row and the stripe fingers by a cathode bus on the other; `toward` (up, right or left) is the way from the anode bus to the cathode bus |
| `poly_resistor kind length x y` | an xhigh_po_0p35 or high_po_1p41 resistor of the kit's length l, running up from (x, y), with its contact heads and metal 1 pads |
| `inverter pwidth nwidth length ?-x -y -mirror?` | a thick-oxide inverter, the pfet in an N-well with its N+ tie ring and the nfet in its P+ ring |
| `via_tower from to x0 y0 x1 y1` | a stack of vias from one metal up to another over a box, with pads that meet the area rules |
| `stacked_bus x0 y0 x1 y1 ?vias?` | a met4 bus with met5 over it, joined by via4 fields |
| `switch_unit side ?-x -y -track -through -labels?` | a switched MIM unit: two MIMs, the 20-finger series switch with end dummies in a P+ ring, the plate shunts, the bias resistors and the two-inverter driver |
| `spiral style turns radius width spacing ?-x -y -shunt -labels?` | an octagonal met5 coil with 45-degree corners, centred at (x, y): `symmetric` (whole turns, met4 crossunders on the axis, both ends on the bottom flat, the tap on the axis) or `plain` (any multiple of half a turn, a met4 underpass from the inner end, the tap off the axis), with an optional met4 shunt under the winding; the ends `p` and `n` and the tap `ct` are labelled on met5 |
| `spiral_path style turns radius width spacing` | paints nothing: the coil's centre line on the 5 nm grid, its met4 runs and via4 landings, its ends and tap, and its length on each metal, which the drawing, the model writer and the checks share |
| `write_paths file budget paths` | writes nothing in the layout: the paths file that `checks/path_resistance.tcl` measures, from the windows and terminals that `switch_unit` and `cells/vco_core.tcl` give |
| `order_check order`, `centroid_check order` | the strip roles of an order, and the matched-pair rules |
| `grid_check what pairs`, `options what defaults arguments` | the shared refusals: a value that is not a number or lies off the grid, and an unknown or unpaired option |

In an order, `A`, `B` and other capital letters are device fingers and `D` is a dummy, allowed only at the row ends. Neighbouring fingers share a diffusion strip, so a change from one device to another must fall on a source strip. A dummy's gate is tied on li to its outer strip, which is wired to the source. `cross_pair` also needs devices A and B with equal, even finger counts, the same sum of finger positions, and exactly one dummy at each end. Its buses need a finger width of at least 2.1 um, and a finger over 24 um would put the row centre beyond the 15 um latch-up reach of the ring.

The thick-oxide marker and the implants are not painted as layers of their own. Magic writes them into the GDS from the thick-oxide (`mv`) types.

## Cells

| cell | contents | ports |
|---|---|---|
| `pair_n` | NMOS pair, 8 fingers of 15 um per device at L = 0.5 um (120 um), in a P+ substrate ring | outp outn tail vss |
| `pair_p` | PMOS pair, 16 fingers of 15 um per device at L = 0.5 um (240 um), in an N-well with an N+ ring inside and a P+ ring outside | outp outn vdd vss |
| `core_pair_n` | the VCO core's NMOS pair, 10 fingers per device (150 um), drawn as `pair_n` | outp outn tail vss |
| `core_pair_p` | the VCO core's PMOS pair, 20 fingers per device (300 um), drawn as `pair_p` | outp outn vdd vss |
| `tail_mirror` | the core's 1:100 tail mirror of 4/0.5 um units in one row, the reference unit at the centre | ibias tail vss |
| `switch_unit_1` to `switch_unit_4` | a switched MIM unit with MIM sides of 25.4, 24.9, 24.5 and 23.95 um | outp outn sel vdd vss |
| `bank` | the four switch units stacked, unit k switched by band[k-1], with met4 and met5 tank buses | outp outn band3 band2 band1 band0 vdd vss |
| `varactor_unit` | 62 pw2nd stripes of 1.5 by 48 um (4464 um2) drawn by `comb_junction`, with their anode bus under a 10 um met1 to met3 strap on the axis, beside a 150 um coupling MIM, with a high_po bias resistor of l = 1.0 um (508 ohm at tt) | out vctrl vss |
| `varactor_bank` | two varactor units mirrored about their shared vss strap, one on each tank node | outp outn vctrl vss |
| `vco_core` | both core pairs, the tail mirror, the bank and the varactor bank, with met4 and met5 tank buses that reach each varactor MIM on a met4 bridge, and two met5 coil pads 54 um apart at the top | vdd vss outp outn vctrl band3 band2 band1 band0 ibias |

Device A has its drain on `outp` and its gate on `outn`, and device B the reverse. `pair_n` and `pair_p` are the baseline sizes, and the core pairs are the sizes that the sizing study chose. Each cell is built by `cells/NAME.tcl`. The schematics of `pair_n`, `pair_p` and `vco_core` are hand-written; those of the core pairs are typed out by `tclsh cells/pair_netlist.tcl NAME n|p FINGERS`, and that of `varactor_unit` by `tclsh cells/varactor_netlist.tcl varactor_unit 62 1.5 48 150 149.31 1.0`.

## Tank cells

`signoff/bank.toml` signs off the switch units, the bank and the varactor cells: DRC, LVS with ports and sizes, PEX, and two benches on the extracted cells at tt, ss and ff. `switch_ac` drives both top plates of each unit in antiphase, as the tank does, with the unit switched in and out, and prints q_on, c_on_ff, c_off_ff, c_off_wiring_ff and ratio with their errors against the hand formula of `sizing/tank_formula.tcl` (R_on from a DC run of the switch alone, the kit's MIM and junction parameters at the corner, and the plates' wiring read from the extracted netlist). `varactor_ac` prints the varactor's Q at mid-control and Cmax/Cmin against the kit's junction formula summed over the unit's junctions, with the extracted wiring behind the MIM, across it and across the whole unit read from the simulated netlist (C_inner behind the MIM, C_m the MIM with the wiring across it, C_s their series value, C_out the wiring across the unit, and Q = w R_b C_inner^2 (C_s + C_out) / C_s^2). The figures of the last run are in doc/datasheet_bank.rst, which `make datasheet` writes from the run's post logs.

## VCO core

`signoff/vco.toml` signs off vco_core's layout: DRC on Magic and on KLayout's full deck, LVS with ports and sizes, PEX, and the start-up, tuning and cross-check rows on the extracted core at tt, ss and ff and the start-up rows over 40 mismatch samples. The benches put the coil model that `make` writes to `build/models/coil.spice` (`models/coil_model.tcl`, a symmetric 3-turn coil 410 um across with 25 um met5 and a met4 shunt) between outp and outn. They run the netlist that `make` writes to `build/extracted/vco_core_merged.spice`: Magic's extraction of the core from `signoff extract`, with every set of identical parallel fingers merged into one instance by `benches/merge_fingers.tcl`. The merged instance carries `m` and `mult`, because the kit's models scale their mismatch by 1/sqrt(l w mult), and every extracted capacitor is kept. The sizing procedures in `sizing/` are described in doc/reports/sizing_procedures.rst, and the study that set the core in doc/reports/sizing.rst. To repeat the study's sweep of every sub-band and control point at tt, ss and ff on the schematic, run

    tclsh sizing/study.tcl -jobs 2 -out build/study/base

which takes about 8 CPU-minutes. `make crossings` runs the same study on the merged extracted core at the crossings of the specification's ranges (ss_cold, ff_hot, ss_low and ff_high), outside CI; `make crossings CORE=cells/vco_core.spice` runs it on the schematic. doc/reports/post_layout.rst gives every row on the extracted core beside the schematic's, with the wiring budgets, the planted faults and the crossings.

`make schematic` holds the same rows on the schematic: it runs `signoff sim signoff/vco.toml startup startup_mc band kvco --schematic -D schematics=build/standin`, the schematics with each junction's sidewall as its capacitance, into `build/schematic` and `checks/schematic_rows.tcl` reads signoff's own table (`build/schematic/spec/table.md`). It compares no figure with a limit itself. Every binding row must read met, and a row that `signoff/pending` holds is printed with its reason. `make test` runs it after the signoff runs.

`signoff/vco.toml` also plants two faults in copies of the project, from the patches in `tests/faults`: `narrow_pair` cuts both core pairs' fingers from 15 to 5 um, with one entry against settling and one against amplitude, and `open_band_gate` leaves unit 1's gate line out of the bank, with one entry against band_step and one against band_overlap. doc/reports/post_layout.rst gives what each faulted run prints. The overlap entry is not caught and stays in `signoff/pending`, and the other three stay there too while their rows stop on the kit's sidewall without the fault.

The configuration extracts with "c", which ties every well and substrate terminal to its port with no resistance, so each varactor junction's anode sits on vss. `make` therefore also writes `build/extracted/vco_core_anode.spice`, the merged core in which each placed varactor unit takes Magic's "rc" extraction of the unit (`signoff extract signoff/bank.toml varactor_unit -D varactor_parasitics=rc`). Magic's "rc" extraction of the bank whole puts the two units' anodes on one node, so `benches/splice_cell.tcl` puts the unit's network in place of each copy's devices in the bank's "c" netlist, and then that bank in place of the core's varactor bank, each under its instance's prefix with the capacitance that couples it to the rest:

    tclsh benches/splice_cell.tcl build/extracted/magic/varactor_bank.spice cells/varactor_bank.spice XP \
        build/extracted/rc/varactor_unit.spice build/extracted/rc/varactor_bank_xp.spice
    tclsh benches/splice_cell.tcl build/extracted/rc/varactor_bank_xp.spice cells/varactor_bank.spice XN \
        build/extracted/rc/varactor_unit.spice build/extracted/rc/varactor_bank.spice
    tclsh benches/splice_cell.tcl build/extracted/magic/vco_core.spice cells/vco_core.spice XV \
        build/extracted/rc/varactor_bank.spice build/extracted/vco_core_spliced.spice

`tests/anode_path.test` runs the start-up bench at ss and the kvco bench at tt and ff on that netlist with `signoff sim` and reads signoff's verdict on each row. `checks/anode_path.tcl` measures the path itself in a cell's "rc" netlist: it drives each junction's share of 1 A, by area, into its anode terminal and out at the vss port, and prints the loss resistance of the network as `anode_ohm`, the same for the cathode to its MIM's bottom plate as `cathode_ohm`, half the path between the two units' anodes as `differential_ohm`, and the worst anode figure, and exits with 1 when that is over the budget:

    tclsh checks/anode_path.tcl build/extracted/rc/varactor_bank.spice 0.5

ngspice 45 steps a junction's sidewall charge at 0.1 V forward (Core sizing report, section Simulation notes), and with the combs' 12276 um of perimeter every band run, and the start-up runs at tt and ff, stop on a time step too small. `benches/sidewall_cap.tcl` writes a stand-in netlist in which each junction's perimeter is moved out of the kit instance into a capacitor of the kit's sidewall. Given a corner, each capacitor holds its value at that corner, which is the form that `signoff sim` reads; without one, it holds the kit's own expression and follows whatever corner the deck loads:

    tclsh benches/sidewall_cap.tcl build/extracted/vco_core_merged.spice build/extracted/vco_core_merged_standin_tt.spice tt

`make` writes the stand-ins of the merged and the anode netlists at tt, ss and ff, the merged one in the kit's expression for `make crossings CORE=build/extracted/vco_core_merged_standin.spice`, and a copy of the schematics in `build/standin` with the unit's junctions so converted. `tests/standin_rows.test` runs the band and start-up benches at tt, ss and ff on the merged stand-in, `tests/standin_faults.test` plants `narrow_pair` in a copy of the project and runs its stand-in at ss, and `signoff/pending` names the rows and faults that stand on them.

The tank's metal is held by `checks/path_resistance.tcl`, which counts the resistance of each tank bus and of each bank plate's path to its switch from the drawn metal:

    tclsh checks/path_resistance.tcl build/gds/vco_core.gds vco_core build/paths/vco_core.paths

The check flattens the cell with Magic, cuts the metal of each path's window on a grid through every edge, joins neighbouring cells by their squares and the metals by their cuts with Magic's sheet and cut resistances, and solves the mesh with ngspice for 1 A between the path's two terminals. Each cell's build script writes its paths to `build/paths/CELL.paths` with the budget, and the check exits with 1 when a path is over it.

`checks/tank_wiring.tcl` prints the capacitance that the core's own wiring adds across the tank: the capacitors on outp and outn in Magic's netlist of the core, less those in the netlists of the bank, the varactor bank and the two core pairs, read as C_between + (C_outp + C_outn) / 4. `make` writes all five netlists to `build/extracted/magic/`:

    tclsh checks/tank_wiring.tcl 150 build/extracted/magic/vco_core.spice \
        build/extracted/magic/{bank,varactor_bank,core_pair_n,core_pair_p}.spice

| bench | runs | prints |
|---|---|---|
| `startup` | sub-band 4 at mid-control and at `vctrl_lo`, sub-band 0 at mid-control, 300 ns from the supply ramp | amplitude_v, settle_ns, idd_ma, tail_vds_v |
| `startup_mc` | sub-band 4 at mid-control, 40 mismatch samples at tt, 200 ns | amplitude_v, settle_ns |
| `band` | every sub-band at `vctrl_lo` and `vctrl_hi`, 50 ns from a preset coil current, with an .ac sweep at the operating point | range_pct, fmin_mhz, fmax_mhz, overlap_mhz, step_mhz, fft_error_pct, lc_error_pct |
| `kvco` | every sub-band a step below and above mid-control (`.param step`, 0.1 V) | kvco_mhz_per_v |

The post scripts measure the waveforms with `benches/envelope.tcl` (amplitude and settle time; a run that has not reached a steady oscillation prints the run's length as its settle time and the least peak of its last window as its amplitude, so that a core that never starts still completes its run with failing figures), `sizing/frequency.tcl` (rising zero crossings) and `benches/tuning.tcl` (FFT peak, LC estimate, drift check, band figures and Kvco). The simulated time of each bench is costed in doc/costs.rst.

## Spiral inductors

`radius` is the outer edge's distance from the centre across the flats, so the VCO's coil, 410 um across, is `spiral symmetric 3 205 25 2 -shunt 1`. Width and spacing must be whole 0.01 um, so that every edge and the axis crossings lie on the grid, and each is refused below the met5 rule of 1.6 um. A plain coil of a half-turn count lands its underpass one pitch above its top flat. `cells/spiral_sweep.tcl` lists the 12 coils of the sweep, from the referenced 3.5-turn coil (`spiral_ref`, plain, radius 150, 15 um at 2 um) and the VCO's coil (`spiral_vco`) to coils with the style, turns, radius, width and spacing each varied. `cells/spiral_cells.tcl` draws them all in one Magic run, and `cells/spiral_schematic.tcl` typed out their schematics, each a `spiral_coil` instance whose parameters carry the geometry.

`signoff/spiral.toml` runs DRC of every coil on Magic and on KLayout's full deck, and plants the `spacing_cut` fault, a patch that narrows one gap of every coil to 1.0 um, which DRC must catch. signoff's sky130 extraction has no inductor device and Magic reads a winding as one net that shorts its ends, so the LVS and PEX items and the inductor bench, which signoff runs only on a cell that it can extract, stay in `signoff/pending` with reasons that start with 'tool:'. These commands stand in, and the unit tests run them on every coil:

| command | prints |
|---|---|
| `tclsh checks/spiral_recognition.tcl GDS CELL SCHEMATIC` | the coil's style, turns, radius, width and spacing measured from its labelled met5 winding, and each difference from its schematic's `spiral_coil` instance |
| `tclsh checks/spiral_segments.tcl GDS CELL` | the drawn coil's straight segments from p to n, `metal x0 y0 x1 y1 width` in um |
| `python3 crosscheck/coil_filaments.py greenhouse SEGMENTS` | the partial-inductance sum over a segment list, `l_nh` |
| `tclsh checks/spiral_resistance.tcl GDS CELL` | the DC R between the ends from Magic's extresist, `r_magic_ohm`, and refuses a coil with 45-degree edges, which extresist misreads |
| `tclsh checks/inductor_bench.tcl CELL ...` | for each coil `l_error_pct` (the model writer's L against the sum) and, where Magic gives R, `r_error_pct`, then `points` |

`models/coil_model.tcl` writes a coil's pi model from its drawn centre line, and the Makefile's `COIL` line sets the VCO's coil with the generator's options. doc/spiral.rst describes the styles, the refusals and the sweep's figures.

## Layout check

`checks/layout_check.tcl` reads each built GDS and measures what RC extraction cannot see. It is described in doc/layout_check.rst and runs as the `layout` bench of `signoff/pair.toml` (the pairs and the tail mirror) and of `signoff/bank.toml` (the switch rows and the drivers' tie rings).

## Repository

| folder | contents |
|---|---|
| numtank/ | the package, one procedure a file |
| cells/ | build scripts and schematics |
| sizing/ | sizing procedures and the sizing study |
| models/ | the coil model writer |
| benches/ | the start-up benches and their envelope measurement |
| crosscheck/ | the filament split of the coil's cross-section (numpy) |
| checks/ | the project's own checks |
| signoff/ | configurations, the locked limits copies and the pending list |
| tests/ | tcltest files, own inputs in tests/cases, planted faults in tests/faults |
| doc/ | the design review table and reports |
| build/ | everything generated, never committed |

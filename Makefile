# numtank

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := pair_n pair_p core_pair_n core_pair_p tail_mirror \
	switch_unit_1 switch_unit_2 switch_unit_3 switch_unit_4 bank varactor_unit varactor_bank vco_core
CONFIGS := pair bank vco spiral
PACKAGE := $(wildcard numtank/*.tcl)

GDS := $(CELLS:%=build/gds/%.gds)
SPIRALS := $(shell sed -n 's/^ *\(spiral_[a-z0-9_]*\) *{.*/\1/p' cells/spiral_sweep.tcl)
SPIRAL_GDS := $(SPIRALS:%=build/gds/%.gds)
MERGED := build/extracted/vco_core_merged.spice
RC_VARACTOR := build/extracted/rc/varactor_bank.spice
RC_UNIT := build/extracted/rc/varactor_unit.spice
ANODE := build/extracted/vco_core_anode.spice
STANDIN := build/extracted/vco_core_merged_standin.spice \
	$(foreach core,vco_core_merged vco_core_anode,$(foreach corner,tt ss ff,build/extracted/$(core)_standin_$(corner).spice))
SCHEMATIC_STANDIN := build/standin/varactor_unit.spice
TANK_CELLS := bank varactor_bank core_pair_n core_pair_p
CELL_NETLISTS := $(TANK_CELLS:%=build/extracted/magic/%.spice)
COIL := -style symmetric -turns 3 -radius 205 -width 25 -spacing 2 -shunt 1
MODELS := build/models/coil.spice

.PHONY: all gds models test unit signoff schematic crossings datasheet clean
.DELETE_ON_ERROR:

all: $(GDS) $(SPIRAL_GDS) $(MODELS) $(MERGED) $(ANODE) $(STANDIN) $(SCHEMATIC_STANDIN) $(CELL_NETLISTS)

# The cells alone and the coil model, for faults that must not run the match
gds: $(GDS) $(SPIRAL_GDS)
models: $(MODELS)

# VCO coil, symmetric 3 turns with the met4 shunt, modelled from the package's
# drawing, which the writer loads whole
build/models/coil.spice: models/coil_model.tcl sizing/coil_l.tcl sizing/coil_r.tcl $(PACKAGE) Makefile
	@mkdir -p build/models
	tclsh models/coil_model.tcl $(COIL) -output $@

build/gds/%.gds: cells/%.tcl $(PACKAGE)
	@mkdir -p build/gds build/log
	@echo "building $*"
	@$(MAGIC) $< > build/log/$*.log 2>&1 </dev/null || { tail -20 build/log/$*.log; exit 1; }
	@grep -q "^Error\|numtank:" build/log/$*.log && { grep "^Error\|numtank:" build/log/$*.log; rm -f $@; exit 1; } || true
	@test -s $@ || { echo "no GDS written for $*"; exit 1; }

# The spiral sweep, every coil of cells/spiral_sweep.tcl in one Magic run
$(SPIRAL_GDS) &: cells/spiral_cells.tcl cells/spiral_sweep.tcl $(PACKAGE)
	@mkdir -p build/gds build/log
	@echo "building the spiral sweep"
	@$(MAGIC) cells/spiral_cells.tcl > build/log/spiral_cells.log 2>&1 </dev/null || { tail -20 build/log/spiral_cells.log; exit 1; }
	@grep -q "^Error\|numtank:" build/log/spiral_cells.log && { grep "^Error\|numtank:" build/log/spiral_cells.log; rm -f $(SPIRAL_GDS); exit 1; } || true
	@for gds in $(SPIRAL_GDS); do test -s $$gds || { echo "no GDS written for $$gds"; exit 1; }; done

# The varactor bank draws its units with the unit's own script
build/gds/varactor_bank.gds: cells/varactor_unit.tcl

# The core places the other cells from their GDS
build/gds/vco_core.gds: build/gds/core_pair_p.gds build/gds/core_pair_n.gds build/gds/tail_mirror.gds \
	build/gds/bank.gds build/gds/varactor_bank.gds cells/varactor_unit.tcl

test: all
	@unit=0; $(MAKE) --no-print-directory unit || unit=1; \
	$(MAKE) --no-print-directory signoff || exit 1; \
	$(MAKE) --no-print-directory schematic || exit 1; exit $$unit

unit: $(MODELS)
	tclsh tests/all.tcl

signoff: all
	@mkdir -p build/log
	@status=0; for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run signoff/$$config.toml > build/log/signoff_$$config.txt 2>&1; code=$$?; \
	    cat build/log/signoff_$$config.txt; \
	    verdict=$$(tail -1 build/log/signoff_$$config.txt | sed -n 's/^SIGNOFF \([A-Z]*\).*/\1/p'); \
	    echo "signoff $$config: verdict $${verdict:-NONE}, exit $$code, $$(( $$(date +%s) - start )) s wall time"; \
	    case "$$verdict" in PASS|OPEN) ;; *) status=1 ;; esac; \
	    [ $$code -eq 0 ] || status=1; \
	done; exit $$status

# Every row of the core on its schematic, judged from signoff's own table.
# The runs take the schematics with each junction's sidewall as its
# capacitance, since ngspice stops on the kit's sidewall past 0.1 V forward.
# signoff sim exits with 1 when a row is not met, which the table then shows
# and the judge reads; any other failure fails the target.
schematic: all
	@mkdir -p build/log
	@start=$$(date +%s); \
	signoff sim signoff/vco.toml startup startup_mc band kvco --schematic -D schematics=build/standin --out build/schematic \
	    > build/log/schematic.txt 2>&1; code=$$?; \
	tail -3 build/log/schematic.txt; \
	tclsh checks/schematic_rows.tcl build/schematic/spec/table.md signoff/vco.limits.toml signoff/pending vco; \
	judged=$$?; \
	verdict=$$( [ $$code -le 1 ] && [ $$judged -eq 0 ] && echo PASS || echo FAIL ); \
	echo "make schematic: verdict $$verdict, signoff sim exit $$code, $$(( $$(date +%s) - start )) s wall time"; \
	[ $$verdict = PASS ]

# Start-up in every sub-band at the crossings of the specification's ranges, outside
# CI, on the merged extracted core unless CORE names another netlist
CORE ?= $(MERGED)
VCO_OPTIONS := $(shell sed -n 's/^options = "\(.*\)"$$/\1/p' signoff/vco.toml)
crossings: $(MODELS) $(MERGED)
	tclsh sizing/study.tcl -core $(CORE) -options "$(VCO_OPTIONS)" -corners "ss_cold ff_hot ss_low ff_high" \
	    -jobs $(or $(JOBS),2) -out build/study/crossings

# vco_core as Magic extracts it, with its parallel fingers merged for the benches
$(MERGED): build/gds/vco_core.gds $(wildcard cells/*.spice) signoff/vco.toml benches/merge_fingers.tcl benches/splice_cell.tcl
	@mkdir -p build/extracted build/log
	@signoff extract signoff/vco.toml vco_core -D netlist= --to build/extracted/magic \
	    > build/log/extract_vco_core.txt 2>&1 || { tail -20 build/log/extract_vco_core.txt; exit 1; }
	tclsh benches/merge_fingers.tcl build/extracted/magic/vco_core.spice $@

# The varactor unit as Magic extracts it with resistance, so that each
# junction's anode reaches vss through the p-well and the comb's metal
$(RC_UNIT): build/gds/varactor_unit.gds $(wildcard cells/*.spice) signoff/bank.toml
	@mkdir -p build/extracted/rc build/log
	@signoff extract signoff/bank.toml varactor_unit -D varactor_parasitics=rc --to build/extracted/rc \
	    > build/log/extract_unit_rc.txt 2>&1 || { tail -20 build/log/extract_unit_rc.txt; exit 1; }

# The varactor bank with each placed unit's own resistance extraction in
# place of its devices, and the merged core with that bank. Magic's
# resistance extraction of the bank whole puts the two units' anodes on one
# node, so each copy of the same cell takes the unit's network instead.
$(RC_VARACTOR): build/extracted/magic/varactor_bank.spice $(RC_UNIT) benches/splice_cell.tcl
	tclsh benches/splice_cell.tcl build/extracted/magic/varactor_bank.spice cells/varactor_bank.spice XP $(RC_UNIT) \
	    build/extracted/rc/varactor_bank_xp.spice
	tclsh benches/splice_cell.tcl build/extracted/rc/varactor_bank_xp.spice cells/varactor_bank.spice XN $(RC_UNIT) $@
$(ANODE): $(MERGED) $(RC_VARACTOR) benches/splice_cell.tcl benches/merge_fingers.tcl
	tclsh benches/splice_cell.tcl build/extracted/magic/vco_core.spice cells/vco_core.spice XV $(RC_VARACTOR) \
	    build/extracted/vco_core_spliced.spice
	tclsh benches/merge_fingers.tcl build/extracted/vco_core_spliced.spice $@

# The extracted cores and the schematics with each junction's sidewall as
# its capacitance, for the runs in which ngspice stops on the kit's sidewall.
# signoff reads a number in each capacitor of an extracted netlist, so the
# cores it runs take the value at one corner. The schematics and the
# core that ngspice runs alone take the kit's expression.
build/extracted/%_standin.spice: build/extracted/%.spice benches/sidewall_cap.tcl
	tclsh benches/sidewall_cap.tcl $< $@
build/extracted/%_standin_tt.spice: build/extracted/%.spice benches/sidewall_cap.tcl
	tclsh benches/sidewall_cap.tcl $< $@ tt
build/extracted/%_standin_ss.spice: build/extracted/%.spice benches/sidewall_cap.tcl
	tclsh benches/sidewall_cap.tcl $< $@ ss
build/extracted/%_standin_ff.spice: build/extracted/%.spice benches/sidewall_cap.tcl
	tclsh benches/sidewall_cap.tcl $< $@ ff
$(SCHEMATIC_STANDIN): $(wildcard cells/*.spice) benches/sidewall_cap.tcl
	@mkdir -p build/standin
	cp cells/*.spice build/standin/
	tclsh benches/sidewall_cap.tcl cells/varactor_unit.spice $@

# The core's cells as Magic extracts them, for the tank wiring check
build/extracted/magic/bank.spice build/extracted/magic/varactor_bank.spice &: \
	build/gds/bank.gds build/gds/varactor_bank.gds $(wildcard cells/*.spice) signoff/bank.toml
	@mkdir -p build/extracted/magic build/log
	@signoff extract signoff/bank.toml bank varactor_bank --to build/extracted/magic \
	    > build/log/extract_bank.txt 2>&1 || { tail -20 build/log/extract_bank.txt; exit 1; }
build/extracted/magic/core_pair_n.spice build/extracted/magic/core_pair_p.spice &: \
	build/gds/core_pair_n.gds build/gds/core_pair_p.gds $(wildcard cells/*.spice) signoff/pair.toml
	@mkdir -p build/extracted/magic build/log
	@signoff extract signoff/pair.toml core_pair_n core_pair_p --to build/extracted/magic \
	    > build/log/extract_pairs.txt 2>&1 || { tail -20 build/log/extract_pairs.txt; exit 1; }

# Bank datasheet from the last bank sign-off run
datasheet:
	tclsh doc/bank_datasheet.tcl build/signoff/bank doc/datasheet_bank.rst

clean:
	rm -rf build

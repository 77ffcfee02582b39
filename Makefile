# numtank

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := pair_n pair_p core_pair_n core_pair_p tail_mirror \
	switch_unit_1 switch_unit_2 switch_unit_3 switch_unit_4 bank varactor_unit varactor_bank varactor_comb vco_core
CONFIGS := pair bank vco spiral
PACKAGE := $(wildcard numtank/*.tcl)

GDS := $(CELLS:%=build/gds/%.gds)
SPIRALS := $(shell sed -n 's/^ *\(spiral_[a-z0-9_]*\) *{.*/\1/p' cells/spiral_sweep.tcl)
SPIRAL_GDS := $(SPIRALS:%=build/gds/%.gds)
MERGED := build/extracted/vco_core_merged.spice
RC_VARACTOR := build/extracted/rc/varactor_bank.spice
RC_COMB := build/extracted/rc/varactor_comb.spice
ANODE := build/extracted/vco_core_anode.spice
TANK_CELLS := bank varactor_bank core_pair_n core_pair_p
CELL_NETLISTS := $(TANK_CELLS:%=build/extracted/magic/%.spice)
COIL := -style symmetric -turns 3 -radius 205 -width 25 -spacing 2 -shunt 1
MODELS := build/models/coil.spice

.PHONY: all gds models test unit signoff schematic crossings datasheet clean
.DELETE_ON_ERROR:

all: $(GDS) $(SPIRAL_GDS) $(MODELS) $(MERGED) $(ANODE) $(RC_COMB) $(CELL_NETLISTS)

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

# The varactor bank draws its units with the unit's own script, whose span
# and port procedures the comb unit takes too
build/gds/varactor_bank.gds: cells/varactor_unit.tcl
build/gds/varactor_comb.gds: cells/varactor_unit.tcl

# The core places the other cells from their GDS
build/gds/vco_core.gds: build/gds/core_pair_p.gds build/gds/core_pair_n.gds build/gds/tail_mirror.gds \
	build/gds/bank.gds build/gds/varactor_bank.gds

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
# signoff sim exits with 1 when a row is not met, which the table then shows
# and the judge reads; any other failure fails the target.
schematic: all
	@mkdir -p build/log
	@start=$$(date +%s); \
	signoff sim signoff/vco.toml startup startup_mc band kvco --schematic --out build/schematic \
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

# The merged core with the varactor bank as Magic extracts it with
# resistance, so that each junction's anode reaches vss through the p-well
$(RC_VARACTOR): build/gds/varactor_bank.gds $(wildcard cells/*.spice) signoff/bank.toml
	@mkdir -p build/extracted/rc build/log
	@signoff extract signoff/bank.toml varactor_bank -D varactor_parasitics=rc --to build/extracted/rc \
	    > build/log/extract_varactor_rc.txt 2>&1 || { tail -20 build/log/extract_varactor_rc.txt; exit 1; }
# The comb unit as Magic extracts it with resistance, for its anode path
$(RC_COMB): build/gds/varactor_comb.gds $(wildcard cells/*.spice) signoff/bank.toml
	@mkdir -p build/extracted/rc build/log
	@signoff extract signoff/bank.toml varactor_comb --to build/extracted/rc \
	    > build/log/extract_comb_rc.txt 2>&1 || { tail -20 build/log/extract_comb_rc.txt; exit 1; }
$(ANODE): $(MERGED) $(RC_VARACTOR) benches/splice_cell.tcl benches/merge_fingers.tcl
	tclsh benches/splice_cell.tcl build/extracted/magic/vco_core.spice cells/vco_core.spice XV $(RC_VARACTOR) \
	    build/extracted/vco_core_spliced.spice
	tclsh benches/merge_fingers.tcl build/extracted/vco_core_spliced.spice $@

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

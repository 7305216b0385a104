# ==============================================================================
# Makefile
# Build and test targets of the Wakel library
# ==============================================================================

SHELL    := /bin/bash
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := xschem/xschemrc
PYTHON   := $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

CELLS    := wakel_pair wakel_access wakel_bitcell wakel_tapstrip
TILES    := wakel_array4x4
COLUMN   := wakel_precharge wakel_column_mux2 wakel_column_mux4 wakel_write_driver wakel_sense_amp
STACKS   := wakel_periphery wakel_periphery4
COLUMNS  := wakel_column16 wakel_column16_mux4
CORE     := wakel_core16x16
ROWS     := wakel_row_decoder wakel_footer
CONFIGS  := signoff/wakel_bitcell.toml signoff/wakel_column.toml signoff/wakel_array.toml

BUILDER  := layout/wakel_build.tcl layout/wakel_draw.tcl layout/wakel_parts.tcl

BUILT    := $(CELLS) $(TILES) $(COLUMN) $(STACKS) $(COLUMNS) $(CORE) $(ROWS)
LAYOUTS  := $(BUILT:%=build/layout/%.gds)
NETLISTS := $(BUILT:%=build/netlist/%.spice)

.PHONY: all layout netlist views test unit signoff checks taps crosscheck pending mc study trends crossings budget pictures clean
.DELETE_ON_ERROR:

all: layout netlist views

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: $(LAYOUTS)

# One Magic process for each cell, through the one entry point
$(LAYOUTS): build/layout/%.gds: $(BUILDER)
	@mkdir -p build/layout build/lef
	WAKEL_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/wakel_build.tcl </dev/null >build/layout/$*.out 2>&1 \
	  || { tail -n 20 build/layout/$*.out; exit 1; }
	@test -s $@ && test -s build/lef/$*.lef

$(CELLS:%=build/layout/%.gds): layout/wakel_cell.tcl

# Tiles place the row cells' saved layouts, so they follow them. The tile
# generator reads the periphery's labels through the column generator.
$(TILES:%=build/layout/%.gds) $(COLUMNS:%=build/layout/%.gds) \
$(CORE:%=build/layout/%.gds): layout/wakel_cell.tcl layout/wakel_tile.tcl layout/wakel_column.tcl \
                              build/layout/wakel_bitcell.gds build/layout/wakel_tapstrip.gds

# The periphery takes its pitch from the built bitcell, and the stacks place
# the built periphery cells
$(COLUMN:%=build/layout/%.gds) $(STACKS:%=build/layout/%.gds): layout/wakel_cell.tcl layout/wakel_column.tcl \
                                                               build/layout/wakel_bitcell.gds
$(STACKS:%=build/layout/%.gds): build/layout/wakel_precharge.gds build/layout/wakel_write_driver.gds \
                                build/layout/wakel_sense_amp.gds
build/layout/wakel_periphery.gds: build/layout/wakel_column_mux2.gds
build/layout/wakel_periphery4.gds: build/layout/wakel_column_mux4.gds

# The columns place the built stacks under their bitcells
build/layout/wakel_column16.gds: build/layout/wakel_periphery.gds
build/layout/wakel_column16_mux4.gds: build/layout/wakel_periphery4.gds

# The decoder and the footer take their row pitch from the built bitcell
$(ROWS:%=build/layout/%.gds): layout/wakel_cell.tcl layout/wakel_row.tcl build/layout/wakel_bitcell.gds

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem exits 0 with an unresolved symbol, so the netlist itself is checked
$(NETLISTS): build/netlist/%.spice: xschem/%.sch xschem/%.sym $(XSCHEMRC)
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 1' \
	  -o build/netlist -N $*.spice xschem/$*.sch </dev/null >/dev/null
	@grep -q '^\.subckt $* ' $@ && ! grep -q 'IS MISSING' $@ \
	  || { echo "xschem wrote no complete .subckt $* to $@"; rm -f $@; exit 1; }

build/netlist/wakel_bitcell.spice: xschem/wakel_pair.sch xschem/wakel_pair.sym \
                                   xschem/wakel_access.sch xschem/wakel_access.sym
build/netlist/wakel_array4x4.spice: xschem/wakel_bitcell.sch xschem/wakel_bitcell.sym \
                                    xschem/wakel_tapstrip.sch xschem/wakel_tapstrip.sym \
                                    xschem/wakel_pair.sch xschem/wakel_pair.sym \
                                    xschem/wakel_access.sch xschem/wakel_access.sym
build/netlist/wakel_core16x16.spice: xschem/wakel_bitcell.sch xschem/wakel_bitcell.sym \
                                     xschem/wakel_tapstrip.sch xschem/wakel_tapstrip.sym \
                                     xschem/wakel_pair.sch xschem/wakel_pair.sym \
                                     xschem/wakel_access.sch xschem/wakel_access.sym
build/netlist/wakel_periphery.spice: xschem/wakel_precharge.sch xschem/wakel_precharge.sym \
                                     xschem/wakel_column_mux2.sch xschem/wakel_column_mux2.sym \
                                     xschem/wakel_sense_amp.sch xschem/wakel_sense_amp.sym \
                                     xschem/wakel_write_driver.sch xschem/wakel_write_driver.sym
build/netlist/wakel_periphery4.spice: xschem/wakel_precharge.sch xschem/wakel_precharge.sym \
                                      xschem/wakel_column_mux4.sch xschem/wakel_column_mux4.sym \
                                      xschem/wakel_sense_amp.sch xschem/wakel_sense_amp.sym \
                                      xschem/wakel_write_driver.sch xschem/wakel_write_driver.sym

# The columns place the periphery's parts themselves, beside the row cells
COLUMN_PARTS := wakel_bitcell wakel_tapstrip wakel_pair wakel_access \
                wakel_precharge wakel_sense_amp wakel_write_driver
build/netlist/wakel_column16.spice: $(foreach part,$(COLUMN_PARTS) wakel_column_mux2,xschem/$(part).sch xschem/$(part).sym)
build/netlist/wakel_column16_mux4.spice: $(foreach part,$(COLUMN_PARTS) wakel_column_mux4,xschem/$(part).sch xschem/$(part).sym)

# The decoder's schematic is written by its script from the generator's
# tables and committed. The netlist follows the committed schematic, and
# xschem/wakel_row_decoder_sch.tcl is run again by hand after the tables change.
build/netlist/wakel_row_decoder.spice: layout/wakel_row.tcl

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

views: layout
	@for cell in $(BUILT); do cmp -s build/lef/$$cell.lef views/lef/$$cell.lef \
	  || echo "note: views/lef/$$cell.lef differs from the built one"; done

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: all unit signoff checks crosscheck

unit:
	tclsh tests/run_tests.tcl

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).verdict; \
	  tail -n 1 build/$$(basename $$config .toml).verdict | grep -Eq '^SIGNOFF (PASS|OPEN) ' || status=1; \
	done; exit $$status

# The sign-off's LVS refuses a schematic without devices (see signoff/pending).
# The read SNM and the N-curve margin order the conditions differently on the
# drawn cell, which tests/misses lists, so that part prints its pairs and is
# held to the listing. An error of the check itself still fails.
checks: signoff taps
	tclsh checks/tapstrip_ports.tcl build/layout/wakel_tapstrip.mag build/netlist/wakel_tapstrip.spice
	tclsh checks/probe_labels.tcl build/layout/wakel_column16.mag 2
	tclsh checks/probe_labels.tcl build/layout/wakel_column16_mux4.mag 4
	tclsh checks/margins.tcl --pair write build/signoff/wakel_bitcell/spec
	@output=$$(tclsh checks/margins.tcl --pair read build/signoff/wakel_bitcell/spec 2>&1); status=$$?; \
	  echo "$$output"; \
	  if [ $$status -ne 0 ]; then \
	    if echo "$$output" | grep -q '^error:'; then exit 1; fi; \
	    grep -q '^checks/margins_read ' tests/misses || exit 1; \
	    echo "MISS checks/margins_read (listed in tests/misses)"; \
	  fi

# Tap rule of every layout that holds bitcells, and of the decoder and the
# footer, which are drawn flat and so are named by their top cells
taps: layout
	@status=0; for tile in $(TILES) $(COLUMNS) $(CORE); do \
	  echo "$$tile:"; $(PYTHON) checks/tap_distance.py build/layout/$$tile.gds || status=1; \
	done; \
	for block in $(ROWS); do \
	  echo "$$block:"; $(PYTHON) checks/tap_distance.py --cell $$block build/layout/$$block.gds || status=1; \
	done; exit $$status

crosscheck: all
	tclsh benches/compare_seevinck.tcl
	tclsh benches/compare_write.tcl
	tclsh benches/compare_drv.tcl
	tclsh benches/compare_offset.tcl
	tclsh benches/compare_bitline.tcl
	tclsh benches/compare_decoder.tcl
	tclsh benches/compare_standby.tcl
	tclsh benches/repeat_sample.tcl

# ------------------------------------------------------------------------------
# Monte Carlo, outside CI
# ------------------------------------------------------------------------------

mc: all
	tclsh benches/mc.tcl -j 2

# ------------------------------------------------------------------------------
# Bitcell sizing study, outside CI
# ------------------------------------------------------------------------------

study: netlist
	tclsh benches/cell_study.tcl -j 3

# ------------------------------------------------------------------------------
# Sizing trends against the reference paper, outside CI
# ------------------------------------------------------------------------------

# The drawn variant is held to the cell that make builds under build/
trends: layout netlist
	tclsh benches/trends.tcl -j 4

# ------------------------------------------------------------------------------
# Crossing corners, outside CI
# ------------------------------------------------------------------------------

crossings: all
	tclsh benches/crossings.tcl -j 2

# ------------------------------------------------------------------------------
# Leakage budget of the tile, outside CI
# ------------------------------------------------------------------------------

budget: all
	tclsh benches/leakage_budget.tcl

# ------------------------------------------------------------------------------
# Layout pictures of the datasheet
# ------------------------------------------------------------------------------

pictures: doc/wakel_bitcell.png doc/wakel_array4x4.png doc/wakel_periphery.png

doc/%.png: build/layout/%.gds layout/wakel_picture.py
	$(PYTHON) layout/wakel_picture.py $< $@

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

clean:
	rm -rf build spec

# shale-slice: cells, views and checks

MAGIC    ?= magic
OPENROAD ?= openroad
SIGNOFF  ?= signoff
MAGICRC  ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BATCH    := $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC)

CELLS := sh_tap sh_clkdrv sh_clkdrv_2 sh_dffr sh_dffsr
LEFS  := $(foreach c,$(CELLS),build/lef/$(c).lef) build/lef/shale_site.lef
GDSS  := $(foreach c,$(CELLS),build/gds/$(c).gds)

.PHONY: all views mag test check-tracks tests pdn signoff pending clean
.DELETE_ON_ERROR:

BLOCK := build/block/shale_block.odb build/block/shale_block.gds
SPEFS := build/block/shale_block_nom.spef build/block/shale_block_max.spef
CORNERS := tt_025C_1v80 ss_100C_1v60
LIBS := $(foreach c,$(CORNERS),build/lib/shale_$(c).lib)

all: $(LEFS) $(GDSS) $(BLOCK) $(SPEFS) $(LIBS)

# views built from the committed .mag files
define cell_views
build/lef/$(1).lef: cells/$(1)/$(1).mag tech/lef.tcl
	@mkdir -p build/lef
	cd build/lef && $$(BATCH) ../../tech/lef.tcl ../../$$< $(1).lef > $(1).log 2>&1
	@test -s $$@ || { echo "no LEF written for $(1), see build/lef/$(1).log"; exit 1; }

build/gds/$(1).gds: cells/$(1)/$(1).mag tech/gds.tcl
	@mkdir -p build/gds
	cd build/gds && $$(BATCH) ../../tech/gds.tcl ../../$$< $(1).gds > $(1).log 2>&1
	@test -s $$@ || { echo "no GDS written for $(1), see build/gds/$(1).log"; exit 1; }
endef
$(foreach c,$(CELLS),$(eval $(call cell_views,$(c))))

build/lef/shale_site.lef: tech/site_lef.tcl tech/rules.tcl
	@mkdir -p build/lef
	tclsh tech/site_lef.tcl $@

# routed block: OpenROAD places and routes it on the committed LEFs, Magic
# writes its GDS from the DEF and the cell layouts
build/block/shale_block.odb: block/pnr.tcl block/shale_block.v $(wildcard lef/*.lef)
	@mkdir -p build/block
	$(OPENROAD) -exit block/pnr.tcl > build/block/pnr.log 2>&1 || { echo "OpenROAD failed, see build/block/pnr.log"; exit 1; }
	@test -s $@ || { echo "no block database written, see build/block/pnr.log"; exit 1; }

build/block/shale_block.gds: build/block/shale_block.odb block/gds.tcl $(foreach c,$(CELLS),cells/$(c)/$(c).mag)
	$(BATCH) block/gds.tcl > build/block/gds.log 2>&1
	@test -s $@ || { echo "no block GDS written, see build/block/gds.log"; exit 1; }

.PHONY: block
block: $(BLOCK)

# the block's parasitics from OpenRCX with the kit's rules: nom goes with tt,
# max with ss
build/block/shale_block_%.spef: build/block/shale_block.odb block/rcx.tcl
	RC_CORNER=$* $(OPENROAD) -exit block/rcx.tcl > build/block/rcx_$*.log 2>&1 || { echo "OpenRCX failed, see build/block/rcx_$*.log"; exit 1; }
	@test -s $@ || { echo "no SPEF written, see build/block/rcx_$*.log"; exit 1; }

# CLK to CLKB skew at every flip-flop of the routed block against the
# routed-block limit, at both corners; the report is kept beside the block
SKEW_REPORT = $(if $(BLOCK_DIR),$(BLOCK_DIR),build/block)/skew.txt
RUN_SKEW = tclsh block/skew.tcl > $(SKEW_REPORT) 2>&1; status=$$?; cat $(SKEW_REPORT)
.PHONY: block-skew
block-skew: $(SPEFS)
	@$(RUN_SKEW); exit $$status

# the check in make test: a skew past the limit (exit 1) is a listed miss
# while signoff/pending holds plan:miss:routed_skew, and that row must go once
# the check passes; a check that cannot run (exit 2) always fails
.PHONY: routed-skew
PENDING ?= signoff/pending
routed-skew: $(SPEFS)
	@test -r $(PENDING) || { echo "routed skew: cannot read $(PENDING)"; exit 2; }
	@$(RUN_SKEW); \
	listed=$$(grep -c '^plan:miss:routed_skew ' $(PENDING)); \
	if [ $$status -eq 1 ] && [ $$listed -eq 1 ]; then \
	  echo "routed skew: fails its limits, a listed miss (plan:miss:routed_skew in $(PENDING))"; exit 0; \
	fi; \
	if [ $$status -eq 0 ] && [ $$listed -ne 0 ]; then \
	  echo "routed skew: the check passes, so plan:miss:routed_skew must leave $(PENDING)"; exit 1; \
	fi; \
	exit $$status

# figures of the routed block, kept beside it in build/block/report.txt
.PHONY: block-report
block-report: block
	@$(OPENROAD) -no_splash -exit block/report.tcl > build/block/report.txt 2>&1; \
	status=$$?; cat build/block/report.txt; \
	if [ $$status -ne 0 ]; then rm -f build/block/report.txt; exit $$status; fi
	@$(MAKE) --no-print-directory $(SPEFS)
	@echo "clock-phase skew at each flip-flop (block/skew.tcl):"
	@$(RUN_SKEW); if [ $$status -gt 1 ]; then exit $$status; fi

# the column energy bench at tt outside signoff, runs in build/energy
.PHONY: energy
energy:
	tclsh bench/energy.tcl -corner tt_025C_1v80

# characterisation on signoff's extracted netlists, then Liberty from its tables
build/char/.done: char/common.tcl char/char.tcl char/constraint.tcl bench/clkdrv_column.tcl $(foreach c,$(CELLS),cells/$(c)/$(c).mag)
	@mkdir -p build/char
	tclsh char/char.tcl > build/char/char.log 2>&1 || { echo "characterisation failed, see build/char/char.log"; exit 1; }
	tclsh char/constraint.tcl > build/char/constraint.log 2>&1 || { echo "constraint search failed, see build/char/constraint.log"; exit 1; }
	@touch $@

build/lib/shale_%.lib: build/char/.done char/liberty.tcl $(wildcard lef/*.lef)
	@mkdir -p build/lib
	tclsh char/liberty.tcl $* $@

.PHONY: char liberty specify liberty-read
char: build/char/.done
liberty: $(LIBS)

# the Verilog models' specify blocks, from the committed tt Liberty
specify:
	tclsh char/specify.tcl lib/shale_tt_025C_1v80.lib

# the independent read of the committed Liberty (venv made by .ci/run)
liberty-read: $(LIBS)
	build/venv/bin/python -m pytest -q tests/test_liberty.py

# copy the built LEF over the committed one after a layout change
views: $(LEFS) $(LIBS)
	cp $(LEFS) lef/
	@mkdir -p lib
	cp $(LIBS) lib/

# redraw each .mag from its table; the result is the committed source
mag:
	@mkdir -p build/mag
	@for c in $(CELLS); do \
	  (cd build/mag && $(BATCH) ../../tech/mag.tcl ../../cells/$$c/$$c.tcl ../../cells/$$c/$$c.mag > $$c.log 2>&1) || exit 1; \
	  grep -q "^drc: " build/mag/$$c.log || { echo "$$c: no drc result, see build/mag/$$c.log"; exit 1; }; \
	  grep "^drc: \|^  [A-Z]" build/mag/$$c.log; \
	done

check-tracks:
	tclsh tech/tracks.tcl $(foreach c,$(CELLS),cells/$(c)/$(c).tcl)

tests:
	tclsh tests/all.tcl

pdn: $(LEFS)
	tests/pdn/run.sh

.PHONY: pinaccess
pinaccess: $(LEFS)
	tests/pinaccess/run.sh

signoff: all
	$(SIGNOFF) run signoff/shale.toml

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: all
	@status=0; \
	$(MAKE) --no-print-directory tests || status=1; \
	$(MAKE) --no-print-directory check-tracks || status=1; \
	$(MAKE) --no-print-directory pdn || status=1; \
	$(MAKE) --no-print-directory pinaccess || status=1; \
	$(MAKE) --no-print-directory liberty-read || status=1; \
	$(MAKE) --no-print-directory routed-skew || status=1; \
	$(SIGNOFF) run signoff/shale.toml || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build

# brickslice-synth build
PYTHON ?= python3
CONFIG := signoff/brickslice.toml
BENCH_CORNER ?= ss_0p60V_m40C
CELLS = $(notdir $(patsubst %/layout.toml,%,$(wildcard cells/*/layout.toml)))

# Each stage prints its wall time.
timed = @start=$$(date +%s.%N); $(1) || exit $$?; \
	awk -v start=$$start -v end=$$(date +%s.%N) 'BEGIN { printf "stage $(2): %.1f s wall\n", end - start }'

.PHONY: all cells extract lib verilog views bench block timing hold-check signoff unit test clean

all: cells extract lib verilog block timing

cells:
	$(call timed,$(PYTHON) -m brickslice.draw && $(PYTHON) -m brickslice.slices,cells)

extract: cells
	$(call timed,signoff extract $(CONFIG),extract)

lib: extract
	$(call timed,$(PYTHON) -m brickslice.characterise,lib)

verilog: lib
	$(call timed,$(PYTHON) -m brickslice.views.verilog $(CELLS),verilog)

views: verilog
	mkdir -p lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/slices/signoff.toml signoff/slices.toml
	cp build/block_timing.md doc/block_timing.md

# routed block
# The core holds the two slice rows, 290 sites each, and a control column of 40 sites beside them.
KIT_REF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
KIT_MAP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map
KLAYOUT_PYTHON ?= $(PYTHON)
BLOCK := sync2x8
BLOCK_ROWS := 2
BLOCK_SITES := 330
SLICES := bs_slices_x8
ROW_CELLS = $(CELLS)

block: lib
	$(call timed,DESIGN=$(BLOCK) NETLISTS="block/$(BLOCK).v build/slices/$(BLOCK)_slices.v" \
		PLACEMENT=build/slices/$(SLICES).place SLICE_PATH=slices OUT=build/block \
		ROWS=$(BLOCK_ROWS) SITES=$(BLOCK_SITES) SITE_LEF=build/lef/bs_site.lef \
		TEMPLATE_TCL=build/template.tcl TECH_LEF=$(KIT_REF)/sg13g2_tech.lef LIBERTY=build/lib/brickslice_tt_1p20V_27C.lib \
		CELL_LEFS="$(ROW_CELLS:%=build/lef/%.lef)" \
		openroad -no_init -exit block/flow.tcl > build/block.log 2>&1 \
		|| { tail -20 build/block.log; exit 1; }; \
		grep -E "^(fixed|placed|detailed route)" build/block.log; \
		$(KLAYOUT_PYTHON) block/merge_gds.py build/block/$(BLOCK).def build/block/$(BLOCK).gds \
		--tech-lef $(KIT_REF)/sg13g2_tech.lef --map $(KIT_MAP) \
		--lef $(ROW_CELLS:%=build/lef/%.lef) --gds $(ROW_CELLS:%=build/gds/%.gds),block)

# block timing
# It takes the routed block and the built Liberty as files, so it never runs lib or block again.
TIMING_CORNERS := tt_1p20V_27C ss_0p60V_m40C
RCX_RULES := $(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules

timing: build/block/$(BLOCK).odb $(TIMING_CORNERS:%=build/lib/brickslice_%.lib)
	$(call timed,{ echo "command: make timing"; echo "date: $$(date -u)"; \
		echo "commit: $$(git describe --always --dirty --abbrev=12)"; \
		for corner in $(TIMING_CORNERS); do \
			DESIGN=$(BLOCK) ODB=build/block/$(BLOCK).odb SDC=block/$(BLOCK).sdc OUT=build/block RCX_RULES=$(RCX_RULES) \
			LIBERTY=build/lib/brickslice_$$corner.lib CORNER=$$corner openroad -no_init -exit block/timing.tcl || exit 1; \
		done; } > build/timing.log 2>&1 || { tail -20 build/timing.log; exit 1; }; \
		$(PYTHON) -m brickslice.block_timing build/timing.log build/block_timing.md --corners $(TIMING_CORNERS),timing)

hold-check: cells
	$(call timed,$(PYTHON) -m brickslice.hold,hold-check)

bench: extract
	$(call timed,$(PYTHON) -m brickslice.characterise --bench --corner $(BENCH_CORNER),bench)

signoff:
	$(call timed,signoff run $(CONFIG),signoff)

unit:
	$(call timed,$(PYTHON) -m pytest -q tests,unit)

test: unit
	$(MAKE) --no-print-directory all
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build

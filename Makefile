# brickslice-synth build
PYTHON ?= python3
CONFIG := signoff/brickslice.toml
BENCH_CORNER ?= ss_0p60V_m40C
CELLS = $(notdir $(patsubst %/layout.toml,%,$(wildcard cells/*/layout.toml)))

# Each stage prints its wall time.
timed = @start=$$(date +%s.%N); $(1) || exit $$?; \
	awk -v start=$$start -v end=$$(date +%s.%N) 'BEGIN { printf "stage $(2): %.1f s wall\n", end - start }'

.PHONY: all cells extract lib verilog views bench signoff unit test clean

all: cells extract lib verilog

cells:
	$(call timed,$(PYTHON) -m brickslice.draw,cells)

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

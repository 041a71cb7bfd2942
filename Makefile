# brickslice-synth build
PYTHON ?= python3
CONFIG := signoff/brickslice.toml

# Each stage prints its wall time.
timed = @start=$$(date +%s.%N); $(1) || exit $$?; \
	awk -v start=$$start -v end=$$(date +%s.%N) 'BEGIN { printf "stage $(2): %.1f s wall\n", end - start }'

.PHONY: all cells extract views signoff unit test clean

all: cells extract

cells:
	$(call timed,$(PYTHON) -m brickslice.draw,cells)

extract: cells
	$(call timed,signoff extract $(CONFIG),extract)

views: cells
	cp build/lef/*.lef lef/

signoff:
	$(call timed,signoff run $(CONFIG),signoff)

unit:
	$(call timed,$(PYTHON) -m pytest -q tests,unit)

test: unit
	$(MAKE) --no-print-directory all
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build

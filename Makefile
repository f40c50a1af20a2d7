# Piewake make targets
SIGNOFF ?= signoff
CONFIG := signoff/piewake.toml
CORNER ?= tt_1v20_27
JOBS ?= $(shell nproc)

.PHONY: build test tt corners mc wake wake-counts crossings characterise layout model datasheet seq-bench rtl-build own-tests

build: rtl-build

include rtl/rtl.mk
include layout/layout.mk

tt: build
	$(SIGNOFF) sim $(CONFIG) idle function gain thd noise loop slew adaptive startup --corner tt_1v20_27 --samples 0 --out build/tt

wake: build
	$(SIGNOFF) sim $(CONFIG) wake --corner $(CORNER) --out build/wake_$(CORNER)

# wake at both ends of the settle count's range
wake-counts: build
	$(SIGNOFF) sim $(CONFIG) wake --corner $(CORNER) --at settle_count=64,176 --out build/wake_counts_$(CORNER)

# fast and hot at low supply, outside the locked corners
crossings: build
	$(SIGNOFF) sim $(CONFIG) idle gain thd loop slew adaptive startup drift wake --corner ff_1v32_85 --at vdd=1.08 --samples 0 --out build/crossings

characterise:
	python3 doc/characterise.py

corners mc model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

own-tests:
	python3 -m unittest discover -s tests -p 'test_*.py'

test: build own-tests
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

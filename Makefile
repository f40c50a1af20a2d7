# Piewake make targets
SIGNOFF ?= signoff
CONFIG := signoff/piewake.toml
CORNER ?= tt_1v20_27
JOBS ?= $(shell nproc)

.PHONY: build test tt corners mc wake wake-counts crossings handover overload rewake characterise layout layout-gds layout-rules model datasheet seq-bench seq-flow flow rtl-build own-tests

build: rtl-build layout-gds

include rtl/rtl.mk
include layout/layout.mk
include flow/flow.mk
include model/model.mk
include doc/datasheet.mk

# Every channel bench and the model at typical, without mismatch, which make mc runs. Benches with
# rows in the 26 dB range run once more with gain_high=1. The wake bench goes first because it is
# the longest.
TYPICAL_BENCHES := wake idle function gain thd noise psr loop slew adaptive startup drift offset band model

tt: build
	$(SIGNOFF) sim $(CONFIG) $(TYPICAL_BENCHES) --corner tt_1v20_27 --samples 0 -j $(JOBS) --out build/tt

wake: build
	$(SIGNOFF) sim $(CONFIG) wake --corner $(CORNER) --out build/wake_$(CORNER)

# wake at the settle counts that CI leaves out, in both ranges: the shortest, the one that puts the
# fall of settle at the tones' trough and peak (80), and two at which the tone's averaged level is
# largest when settle falls
wake-counts: build
	$(SIGNOFF) sim $(CONFIG) wake --corner $(CORNER) --at settle_count=64,80,130,150 --at gain_high=0,1 --out build/wake_counts_$(CORNER)

# fast and hot at low supply, and fast and cold, outside the locked corners
crossings: build
	$(SIGNOFF) sim $(CONFIG) idle gain thd psr loop slew adaptive startup drift wake --corner ff_1v32_85 --at vdd=1.08 --samples 0 --out build/crossings
	$(SIGNOFF) sim crossings/fast_cold.toml idle gain thd psr loop slew adaptive startup drift wake --corner ff_1v32_m20 --samples 0 --out build/crossings_fast_cold

# Every channel and block bench at the two outer corners, each corner in its own folder, with
# the printed output kept beside it.
CHANNEL_BENCHES := idle wake function gain thd noise psr loop offset drift startup slew adaptive band
OUTER_CORNERS := ss_1v08_m20 ff_1v32_85

corners: build
	@mkdir -p build/corners
	@status=0; for corner in $(OUTER_CORNERS); do \
		echo "$(SIGNOFF) sim $(CONFIG) $(CHANNEL_BENCHES) --corner $$corner --samples 0 -j $(JOBS) --out build/corners/$$corner"; \
		$(SIGNOFF) sim $(CONFIG) $(CHANNEL_BENCHES) --corner $$corner --samples 0 -j $(JOBS) --out build/corners/$$corner \
			> build/corners/$$corner.txt 2>&1 || status=1; \
		cat build/corners/$$corner.txt; \
	done; exit $$status

# mismatch rows with 300 samples at their own corners
mc: build
	@mkdir -p build/mc
	@echo "$(SIGNOFF) sim $(CONFIG) offset adaptive --samples 300 -j $(JOBS) --out build/mc/run"
	@$(SIGNOFF) sim $(CONFIG) offset adaptive --samples 300 -j $(JOBS) --out build/mc/run > build/mc/mc.txt 2>&1; \
		status=$$?; cat build/mc/mc.txt; exit $$status

# 20 mV tone at its peak when settle falls, a listed case outside CI
handover: build
	@mkdir -p build/handover
	@echo "$(SIGNOFF) sim benches/cases.toml handover --corner $(CORNER) --out build/handover/$(CORNER)"
	@$(SIGNOFF) sim benches/cases.toml handover --corner $(CORNER) --out build/handover/$(CORNER) \
		> build/handover/$(CORNER).txt 2>&1; status=$$?; cat build/handover/$(CORNER).txt; exit $$status

# 100 mV tone for 5 ms, then silence, a listed case outside CI
overload: build
	@mkdir -p build/overload
	@echo "$(SIGNOFF) sim benches/cases.toml overload --corner $(CORNER) --out build/overload/$(CORNER)"
	@$(SIGNOFF) sim benches/cases.toml overload --corner $(CORNER) --out build/overload/$(CORNER) \
		> build/overload/$(CORNER).txt 2>&1; status=$$?; cat build/overload/$(CORNER).txt; exit $$status

# silent re-wake after 500 us and 200 ms of power-down, a listed case outside CI
rewake: build
	@mkdir -p build/rewake
	@echo "$(SIGNOFF) sim benches/cases.toml rewake --corner $(CORNER) --out build/rewake/$(CORNER)"
	@$(SIGNOFF) sim benches/cases.toml rewake --corner $(CORNER) --out build/rewake/$(CORNER) \
		> build/rewake/$(CORNER).txt 2>&1; status=$$?; cat build/rewake/$(CORNER).txt; exit $$status

characterise:
	python3 doc/characterise.py

own-tests:
	python3 -m unittest discover -s tests -p 'test_*.py'

test: build own-tests layout-rules
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
	$(SIGNOFF) run signoff/piewake_ota.toml -j $(JOBS)

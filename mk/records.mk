# Records made outside CI: crossings, the model at the hot corners, the assembled self-test, the latch margins, the per-finger netlists, the untrimmed and the trimmed yield

CROSSINGS_CONFIG := signoff/crossings/acrx_crossings.toml
CROSSINGS_CORNERS := ss_bcs,ff_wcs,tt_cold_low,tt_cold_high,ff_cold_low,ss_cold_high
CROSSINGS_BENCHES := preamp latch paths buffer loop prbs5g runs selftest

.PHONY: crossings

# Every bench at every crossing, failures too; the table lands in build/crossings/spec/table.md
crossings: all
	mkdir -p build && git describe --always --dirty > build/crossings.revision
	signoff sim -j $(shell nproc) $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) --samples 0 --out build/crossings; \
	status=$$?; cat build/crossings/spec/table.md; exit $$status

.PHONY: selftest-assembled

# Self-test with the pads held by an idle transmitter, a listed case run outside CI
selftest-assembled: all
	signoff sim -j 2 signoff/acrx.toml selftest --corner tt,ss_hot --at pads_held=1 --out build/selftest_assembled

.PHONY: margins

# Hold and flip margins from the last sign-off and hot-margins runs
margins:
	python3 benches/margins.py build/signoff/acrx/spec "the last sign-off run" build/hot_margins/spec "the last make hot-margins run" > doc/margins.rst

.PHONY: per-finger

# Gate capacitance of merged and split fingers, then prbs5g on Magic's netlists of one device a finger
# The configuration is a copy of the receiver's with the per-finger netlists, written into build/ by this rule.
per-finger: all
	mkdir -p build/per_finger
	{ sed 's#build/extracted/\([a-z]*\)\.merged\.spice#build/extracted/\1.spice#' $(CONFIG); \
	  printf '\n[[bench]]\nname = "fringe"\ndeck = "benches/fringe.sp"\n'; } > build/per_finger/acrx_per_finger.toml
	signoff sim -j 2 build/per_finger/acrx_per_finger.toml fringe prbs5g --corner tt,ss_hot --samples 0 --out build/per_finger/run; \
	status=$$?; cat build/per_finger/run/spec/table.md; exit $$status

.PHONY: trim-yield

# Trim search and PRBS7 on 30 mismatch samples at ss_hot, too long for every CI job
trim-yield: all
	signoff sim -j $(shell nproc) signoff/trim/acrx_trim.toml trim --corner ss_hot --out build/trim_yield; \
	status=$$?; cat build/trim_yield/spec/table.md; exit $$status

.PHONY: yield

# PRBS7 on 30 mismatch samples at tt and ss_hot at the trim's mid code, the untrimmed yield
yield: all
	signoff sim -j $(shell nproc) signoff/yield/acrx_yield.toml prbs5g --corner tt,ss_hot --out build/yield; \
	status=$$?; cat build/yield/spec/table.md; exit $$status

.PHONY: records

# Block records outside CI: hyst's own offset on 30 mismatch samples at tt, and the buffer's duty-cycle error at every corner
records: all
	signoff sim -j $(shell nproc) signoff/records/acrx_records.toml latch_offset buffer --out build/records; \
	status=$$?; cat build/records/spec/table.md; exit $$status

.PHONY: hot-margins

HOT_CORNERS := tt_hot_low,tt_hot_high,ff_hot_low,ff_hot_high,ss_hot_high

# Model bench at the hot corners at both supply ends, where CI does not judge its rows
hot-margins: all
	mkdir -p build && git describe --always --dirty > build/hot_margins.revision
	signoff sim -j $(shell nproc) $(CONFIG) model --corner $(HOT_CORNERS) --samples 0 --out build/hot_margins; \
	status=$$?; cat build/hot_margins/spec/table.md; exit $$status

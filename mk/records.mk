# Records made outside CI: crossings, the assembled self-test and the latch margins

CROSSINGS_CONFIG := signoff/crossings/acrx_crossings.toml
CROSSINGS_CORNERS := ff_hot_low,ss_bcs,ff_wcs
CROSSINGS_BENCHES := preamp latch paths buffer loop prbs5g runs

.PHONY: crossings

# Every bench at every crossing, failures too; the table lands in build/crossings/spec/table.md
crossings: all
	signoff sim -j $(shell nproc) $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) --samples 0 --out build/crossings; \
	status=$$?; cat build/crossings/spec/table.md; exit $$status

.PHONY: selftest-assembled

# Self-test with the pads held by an idle transmitter, a listed case run outside CI
selftest-assembled: all
	signoff sim -j 2 signoff/acrx.toml selftest --corner tt,ss_hot --at pads_held=1 --out build/selftest_assembled

.PHONY: margins

# Hold and flip margins from the last whole sign-off run
margins:
	python3 benches/margins.py build/signoff/acrx/spec > doc/margins.rst

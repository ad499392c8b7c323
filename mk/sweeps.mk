# Model sweeps outside CI: supply, temperature, rate and offset, and the datasheet's curves

SWEEPS_CONFIG := signoff/sweeps/acrx_sweeps.toml
SWEEPS_CORNERS := tt,ss_hot,tt_1v08,tt_1v32,tt_cold,tt_hot
SWEEPS_OUT := build/sweeps

.PHONY: sweeps sweeps-record curves

# Model bench at every point, two at a time, then the record, failures too
# The revision is kept beside the runs, so a later record still names the one that made them.
sweeps: all
	signoff sim -j 2 --samples 0 --out $(SWEEPS_OUT) $(SWEEPS_CONFIG) model --corner $(SWEEPS_CORNERS); \
	status=$$?; git describe --always --dirty > $(SWEEPS_OUT)/revision; \
	$(MAKE) sweeps-record || status=1; exit $$status

# Record from the runs already in build/sweeps
sweeps-record:
	python3 benches/sweeps.py $(SWEEPS_OUT)/spec/model "$$(cat $(SWEEPS_OUT)/revision)" > doc/sweeps.rst.new
	mv doc/sweeps.rst.new doc/sweeps.rst

# Curves of the datasheet from the runs of make sweeps
curves:
	python3 doc/curves.py $(SWEEPS_OUT)/spec/model doc

# Extracted netlists of the drawn cells, with parallel fingers merged

EXTRACTED := $(LAYOUT_CELLS:%=build/extracted/%.merged.spice)

.PHONY: extracted

extracted: $(EXTRACTED)

# Magic writes one device a finger, which the receiver benches then evaluate one by one.
# Merging the fingers of each device keeps every extracted capacitance and runs about six times faster.
build/extracted/%.merged.spice: build/gds/%.gds layout/merge_fingers.py design/%.spice
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# Tail probes of the operating-point bench
PROBES := build/oppoint/probes.spice

.PHONY: probes

all: probes

probes: $(PROBES)

$(PROBES): benches/oppoint_probes.py build/tables/nmos.csv $(wildcard design/*.spice design/sizing/*.py)
	$(PYTHON) benches/oppoint_probes.py build/oppoint

# Tail probes of the start-up bench
STARTUP_PROBES := build/startup/probes.spice

.PHONY: startup-probes

all: startup-probes

startup-probes: $(STARTUP_PROBES)

$(STARTUP_PROBES): benches/startup_probes.py benches/oppoint_probes.py build/tables/nmos.csv $(wildcard design/*.spice design/sizing/*.py)
	$(PYTHON) benches/startup_probes.py build/startup

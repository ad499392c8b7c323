# acrx build and checks

PYTHON ?= python3
CONFIG := signoff/acrx.toml

.PHONY: all tables stimulus test check signoff prbs5g pending clean

all: tables stimulus cosim layout extracted

# Device tables for gm/ID sizing
tables: build/tables/nmos.csv

build/tables/nmos.csv: design/sweep_devices.py
	$(PYTHON) design/sweep_devices.py build/tables

# Bit patterns of the benches
stimulus: build/stimulus/prbs7_5g.spice

build/stimulus/prbs7_5g.spice: benches/stimulus.py measure/patterns.py measure/prbs.py measure/runs.py
	$(PYTHON) benches/stimulus.py build/stimulus

# Print every device size
sizes: tables
	$(PYTHON) design/size.py

# Measurement, size and logic tests
test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) logic

# Main job: PRBS7 at 5 Gb/s at the typical corner, nominal devices
prbs5g: all
	signoff sim $(CONFIG) prbs5g --corner tt --samples 0

# Whole sign-off of every configuration, then the open items
signoff: all
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff: $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test
	$(MAKE) signoff; status=$$?; $(MAKE) -s pending; exit $$status

clean:
	rm -rf build

include $(wildcard mk/*.mk)

# Seeded noise check of hyst's decision errors at ss_hot, outside CI

NOISE_CHECK_OUT := build/noise_check
NOISE_CHECK_MODEL ?= $(NOISE_CHECK_OUT)/model/spec/model/ss_hot
NOISE_CHECK_CELLS := "rx_input", "inj_driver", "bias", "preamp_stage", "path_coupling", "hyst", "offset_trim", "lin", "summer", "cml2cmos", "track_bias", "gain_bias", "sg13g2_dfrbp_1"

.PHONY: noise-check noise-check-runs

# Model bench at ss_hot for the figures and the spectrum, then the noisy receiver runs
noise-check: all
	signoff sim $(CONFIG) model --corner ss_hot --samples 0 --out $(NOISE_CHECK_OUT)/model
	$(MAKE) noise-check-runs

# Noisy receiver runs against an existing model bench run (NOISE_CHECK_MODEL), two at a time
# The configuration is a copy of the receiver's with the check as a command bench, written into build/ by this rule.
noise-check-runs:
	mkdir -p $(NOISE_CHECK_OUT)
	{ cat $(CONFIG); \
	  printf '\n[[bench]]\nname = "noise_check"\ncommand = "python3 benches/noise_check.py %s"\n' "$(abspath $(NOISE_CHECK_MODEL))"; \
	  printf 'cell = [%s]\nminutes = 40\n' '$(NOISE_CHECK_CELLS)'; } > $(NOISE_CHECK_OUT)/acrx_noise_check.toml
	signoff sim $(NOISE_CHECK_OUT)/acrx_noise_check.toml noise_check --corner ss_hot --samples 0 --out $(NOISE_CHECK_OUT)/run; \
	status=$$?; git describe --always --dirty > $(NOISE_CHECK_OUT)/revision; exit $$status

# jewdac: make sim | rct | trim [CORNER=tt|ss|ff|<corner>] [RANGE=lo|hi], full-sweep, test.
# ss and ff stand for the configuration's corners ss_cold and ff_hot.
CONFIG ?= signoff/jewdac.toml
CORNER ?= tt
RANGE ?= hi
PYTHON ?= python3

corner_name = $(if $(filter ss,$(CORNER)),ss_cold,$(if $(filter ff,$(CORNER)),ff_hot,$(CORNER)))

.PHONY: sim rct trim full-sweep test pytest signoff layout pex model datasheet check-range

check-range:
	@case "$(RANGE)" in lo|hi) ;; *) echo "RANGE must be lo or hi, not '$(RANGE)'"; exit 2;; esac

# Transistor DC sweep of the whole DAC (256 codes) at one corner, no mismatch.
sim: check-range
	signoff sim $(CONFIG) sweep_$(RANGE) --corner $(corner_name) --samples 0

# Reduced-code measurement (23 codes) against the full sweep in one session.
rct: check-range
	signoff sim $(CONFIG) rct_$(RANGE) --corner $(corner_name) --samples 0

# Trim search from rct's full-scale estimate (at 27 C), then full-scale error and drift.
trim: check-range
	signoff sim $(CONFIG) trim_$(RANGE) --corner $(corner_name) --samples 0

# 256 codes x 20 mismatch runs in both ranges at tt; writes docs/full_sweep.md.
full-sweep:
	signoff sim $(CONFIG) sweep_lo --corner tt --samples 20
	signoff sim $(CONFIG) sweep_hi --corner tt --samples 20
	$(PYTHON) scripts/full_sweep_summary.py build/signoff/jewdac.sim.sweep_lo build/signoff/jewdac.sim.sweep_hi > docs/full_sweep.md

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: pytest signoff

layout pex:
	@echo "make $@: not built yet (the unit array's layout and extraction are stage 2; see signoff/pending)"; exit 1

model:
	@echo "make model: not built yet (the Verilog-A model is stage 3; see signoff/pending)"; exit 1

datasheet:
	@echo "make datasheet: not built yet (stage 3; see signoff/pending)"; exit 1

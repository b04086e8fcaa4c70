# jewdac: `make` alone lists the targets. The main ones:
#   make sim | rct | trim [CORNER=tt|ss|ff|<corner>] [RANGE=lo|hi], make full-sweep, make test,
#   make layout, make pex, make model, make rtl-bench, make flow, make datasheet, make readme-table.
# ss and ff stand for the configuration's corners ss_cold and ff_hot.
CONFIG ?= signoff/jewdac.toml
CORNER ?= tt
RANGE ?= hi
PYTHON ?= python3
CORNERS := tt ss_cold ss_hot ff_hot

comma := ,
corner_name = $(if $(filter ss,$(CORNER)),ss_cold,$(if $(filter ff,$(CORNER)),ff_hot,$(CORNER)))

.DEFAULT_GOAL := help
.PHONY: help sim rct trim full-sweep test pytest signoff layout pex model rtl-bench flow flow-bench datasheet readme-table check-range check-corner

help:
	@echo "jewdac: make TARGET [CORNER=tt|ss|ff|ss_cold|ss_hot|ff_hot] [RANGE=lo|hi]"
	@echo "  sim         256-code DC sweep of the whole DAC on transistors; writes its currents as a"
	@echo "              measurement file (build/sim/) that python3 -m rct reads"
	@echo "  rct         reduced-code measurement (23 codes) against the full sweep; prints the code map"
	@echo "  trim        trim search at 27 C from rct's full-scale estimate; full-scale error and drift"
	@echo "  full-sweep  256 codes x 20 mismatch runs in both ranges at tt; writes doc/full_sweep.md"
	@echo "  layout      draws the unit array (build/layout/jewdac_array.gds), prints area, vdd drop, gradients"
	@echo "  pex         capacitance-only extraction of the drawn array (build/extracted/jewdac_array.spice)"
	@echo "  test        the Python tests, then the sign-off (signoff run signoff/jewdac.toml)"
	@echo "  model       compiles the Verilog-A model (model/jewdac.va) with OpenVAF: build/model/jewdac.osdi"
	@echo "  rtl-bench   the controller's Icarus bench (rtl/tb_jewdac_ctrl.sv) against its reference model"
	@echo "  flow        the controller's OpenROAD flow on sky130hd, RTL to GDS (build/flow); flow-bench"
	@echo "              runs it from scratch with the KLayout DRC and prints slacks, violations, unrouted nets"
	@echo "  datasheet   doc/datasheet.md and doc/img/ds_*.png from the last sign-off run (build/signoff/jewdac)"
	@echo "  readme-table  the README's coverage and key figures (between their marks) from the last sign-off run (scripts/readme_table.py)"
	@echo "sim, rct and trim draw and extract the unit array first where build/ lacks it (make layout, make pex);"
	@echo "each takes several minutes on one thread and prints its progress, a summary and its time."
	@echo "Your own deck: cells/jewdac_blocks.spice holds every block; doc/user_deck.sp is an example."

check-range:
	@case "$(RANGE)" in lo|hi) ;; *) echo "RANGE must be lo or hi, not '$(RANGE)'"; exit 2;; esac

check-corner:
	@case " $(CORNERS) " in *" $(corner_name) "*) ;; *) echo "CORNER must be one of $(CORNERS), or ss (ss_cold) or ff (ff_hot); not '$(CORNER)'"; exit 2;; esac

# What sim, rct and trim simulate: the unit array from the capacitance-only extraction of its drawn
# layout (signoff/jewdac.toml, [[cell]] jewdac_array), so each depends on the GDS and the extraction as
# files: on a fresh clone they are made first (make layout, then signoff extract), and they are not
# made again while present and newer than their sources. (signoff sim extracts the GDS again into its
# own run folder, netlists/; build/extracted/jewdac_array.spice is the same netlist, for your own deck.)
GDS := build/layout/jewdac_array.gds
EXTRACTED := build/extracted/jewdac_array.spice

# One signoff sim run with a progress line every 20 s (scripts/sim_report.py watch, stopped by its id
# when the run ends), then the report and the elapsed time. $(1): the target's name, $(2): the bench,
# $(3): the report's arguments, $(4): what the time covers.
define signoff_sim
	@start=$$(date +%s); out=build/sim/$(2)_$(corner_name); \
	$(PYTHON) scripts/sim_report.py watch $$out --bench $(2) --corner $(corner_name) --label "make $(1)" --start $$start & \
	watcher=$$!; \
	signoff sim $(CONFIG) $(2) --corner $(corner_name) --samples 0 --out $$out; rc=$$?; \
	kill $$watcher 2>/dev/null; wait $$watcher 2>/dev/null; \
	if [ $$rc -ne 0 ]; then \
	  echo "make $(1): signoff sim failed (exit $$rc) after $$(( $$(date +%s) - start )) s; the run's folder: $$out/spec/$(2)"; \
	  exit 1; \
	fi; \
	$(PYTHON) scripts/sim_report.py $(3) || exit 1; \
	echo "make $(1): took $$(( $$(date +%s) - start )) s ($(4))"
endef

# Transistor DC sweep of the whole DAC (256 codes) at one corner, no mismatch, trimmed at 27 C first.
sim: check-range check-corner $(EXTRACTED)
	@echo "make sim: 256-code DC sweep of the whole DAC on transistors at $(corner_name), range $(RANGE), one thread:"
	@echo "  netlist load, the 27 C trim walk, the sweep and the output-conductance step (several minutes)"
	$(call signoff_sim,sim,sweep_$(RANGE),sweep build/sim/sweep_$(RANGE)_$(corner_name) --range $(RANGE) --corner $(corner_name) -o build/sim/sweep_$(RANGE)_$(corner_name).meas,netlist load$(comma) the 27 C trim walk and the sweep)

# Reduced-code measurement (23 codes) against the full sweep in one session; prints the code map,
# the rebuilt figures and the trim code that the geometric law predicts from rct's estimate.
rct: check-range check-corner $(EXTRACTED)
	@echo "make rct: rct's 23 codes and the full 256-code sweep in one ngspice session at $(corner_name), range $(RANGE),"
	@echo "  trim code 28, one thread: netlist load, the sweep, the output-conductance step, rct's codes (several minutes)"
	$(call signoff_sim,rct,rct_$(RANGE),rct build/sim/rct_$(RANGE)_$(corner_name) --range $(RANGE) --corner $(corner_name),netlist load$(comma) the sweep and rct)

# Trim search from rct's full-scale estimate (at 27 C), then full-scale error and drift.
trim: check-range check-corner $(EXTRACTED)
	@echo "make trim: the trim search at $(corner_name) and 27 C, range $(RANGE), in one ngspice session, one thread:"
	@echo "  rct's 23 codes at trim 28, the code the geometric law predicts from rct's estimate, the walk to the"
	@echo "  sign change of the full-scale error, then full scale at -40 C and 85 C (several minutes)"
	$(call signoff_sim,trim,trim_$(RANGE),trim build/sim/trim_$(RANGE)_$(corner_name) --range $(RANGE) --corner $(corner_name),netlist load$(comma) rct$(comma) the walk and the drift)

# 256 codes x 20 mismatch runs in both ranges at tt; writes doc/full_sweep.md.
full-sweep:
	signoff sim $(CONFIG) sweep_lo --corner tt --samples 20
	signoff sim $(CONFIG) sweep_hi --corner tt --samples 20
	$(PYTHON) scripts/full_sweep_summary.py build/signoff/jewdac.sim.sweep_lo build/signoff/jewdac.sim.sweep_hi > doc/full_sweep.md

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: pytest signoff

# The unit array's layout: regenerates cells/jewdac_array.spice from the site map, draws
# build/layout/jewdac_array.gds with layout/array.tcl (Magic, batch), prints the area, the vdd drop
# (F10) and the gradients' INL/DNL (R3), computed from the drawn metal and the site map, and
# renders doc/img/jewdac_array.png (needs a Python with the klayout module: KLAYOUT_PYTHON).
MAGIC ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout:
	@mkdir -p build/layout doc/img
	$(PYTHON) scripts/gen_array.py
	@rm -f build/layout/jewdac_array.gds build/layout/jewdac_array.geom
	PYTHON=$(PYTHON) $(MAGIC) layout/array.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/jewdac_array.gds || { echo "make layout: Magic wrote no GDS (build/layout/magic.log)"; tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON) layout/array_report.py build/layout/jewdac_array.geom
	$(KLAYOUT_PYTHON) layout/array_png.py build/layout/jewdac_array.gds doc/img/jewdac_array.png

$(GDS): layout/array.tcl scripts/gen_array.py
	@echo "make: $@ is missing or older than its sources: drawing the unit array (make layout)"
	$(MAKE) layout

# Capacitance-only extraction of the drawn array (signoff's Magic run): build/extracted/jewdac_array.spice.
# make pex extracts every time; the file target only where the extraction is missing or older than the GDS.
pex: $(GDS)
	signoff extract signoff/array.toml

$(EXTRACTED): $(GDS) signoff/array.toml
	@echo "make: $@ is missing or older than the GDS: extracting the unit array (signoff extract signoff/array.toml)"
	signoff extract signoff/array.toml
	@test -s $@ || { echo "make: signoff extract wrote no $@"; exit 1; }
	@touch $@

# The behavioural model: model/jewdac.va compiled by OpenVAF into build/model/jewdac.osdi (load it in
# ngspice with `pre_osdi build/model/jewdac.osdi`; the model bench compiles its own copy in its run folder).
OPENVAF ?= openvaf
model: build/model/jewdac.osdi

build/model/jewdac.osdi: model/jewdac.va
	@command -v $(OPENVAF) >/dev/null 2>&1 || { echo "make model: OpenVAF ($(OPENVAF)) is not on PATH: it compiles model/jewdac.va"; exit 1; }
	@mkdir -p build/model
	$(OPENVAF) model/jewdac.va -o $@
	@echo "make model: wrote $@"

# The controller's OpenROAD flow on sky130hd (flow/config.mk): RTL to GDS under build/flow, 3 threads.
# make flow-bench runs it from scratch with the KLayout DRC and prints its figures (the sign-off's
# bench "flow"). The flow's own `make lvs` fails as installed on sky130hd (see flow/config.mk).
FLOW_HOME ?= /opt/orfs/flow
ORFS = $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/flow
flow:
	$(ORFS)

flow-bench:
	$(PYTHON) flow/flow_bench.py --dir build/flow

# The controller's Icarus bench against its reference model (prints rtl_failures).
rtl-bench:
	$(PYTHON) benches/rtl_bench.py

# The datasheet: doc/datasheet.md and doc/img/ds_*.png from the last sign-off run (build/signoff/jewdac:
# spec/values.csv, report.json and the benches' curve files); fails with a message where there is none.
datasheet:
	$(PYTHON) scripts/datasheet.py --run . -o doc/datasheet.md --img doc/img

# The README's coverage and key figures (between their marks) from the same run: typ at tt,
# worst over every corner and mismatch run, limit and source; fails where the run lacks a row.
readme-table:
	$(PYTHON) scripts/readme_table.py --run . --readme README.md

# Jorsa: 10-bit 5 MS/s SAR ADC on IHP SG13G2

CORNER ?= tt
CONFIG := signoff/jorsa.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

COSIM := build/cosim/jorsa_cosim.so
RTL := rtl/jorsa_sar.sv rtl/jorsa_cosim.v

.PHONY: all setup cosim sim corners mc crossings model test logic-test pytest ci clean

all: setup

# Python for the measurement scripts, and the logic library for d_cosim
setup: $(VENV)/done cosim

$(VENV)/done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# d_cosim library, Verilated from the conversion control
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- ../../rtl/jorsa_cosim.v ../../rtl/jorsa_sar.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(COSIM) || { cat build/cosim/vlnggen.log; exit 1; }

# the model's testbench, Verilated once for every model run
MODEL_BINARY := build/model/jorsa_model
setup: $(MODEL_BINARY)

$(MODEL_BINARY): rtl/jorsa_sar.sv model/jorsa_adc_model.sv model/jorsa_model_tb.sv model/run.py $(VENV)/done
	rm -rf build/model && mkdir -p build/model
	$(PYTHON) -c 'import sys; sys.path.insert(0, "model"); import run; run.verilate("build")'
	test -x $(MODEL_BINARY)

# generated netlists
ip/jorsa_cdac.sp: ip/gen_cdac.py
	$(PYTHON) ip/gen_cdac.py

benches/staircase_input.inc: benches/gen_staircase.py
	$(PYTHON) benches/gen_staircase.py

# whole converter at one corner: staircase and sine, codes printed
sim: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) staircase sine --corner $(CORNER)

# long records, written into doc/corners.md
JOBS ?= $(shell nproc)
SEEDS ?= 20
RECORD := PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) benches/record.py

# the powerdown and power benches read the routed logic from build/flow
corners: setup flow
	$(RECORD) corners --jobs $(JOBS)

mc: setup
	$(RECORD) mc --jobs $(JOBS) --seeds $(SEEDS)

crossings: setup flow
	$(RECORD) crossings --jobs $(JOBS)

model: setup layout
	$(RECORD) model --jobs $(JOBS) --seeds $(SEEDS)

test: pytest logic-test

pytest: $(VENV)/done
	$(PYTHON) -m pytest -q tests

# run.sh stops only for a simulation that can't run, and a failed check
# shows up here as a figure above zero. The gate-level test reads the routed
# netlist of make flow.
logic-test:
	mkdir -p build/logic
	tests/logic/run.sh build/logic > build/logic/run.log || { cat build/logic/run.log; exit 1; }
	cat build/logic/run.log
	! grep -E '^[a-z_]+ = [1-9]' build/logic/run.log

# the CI sequence itself, so the two never drift apart
ci:
	.ci/run

clean:
	rm -rf build

# drawn blocks: the CDAC, the bootstrapped switch, the comparator and the drivers, their own kit-rule measurements, and sign-off with extraction
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/usr/bin/python3)
CDAC_GDS := build/layout/jorsa_cdac.gds
BOOTSTRAP_GDS := build/layout/jorsa_bootstrap.gds
COMPARATOR_GDS := build/layout/jorsa_comparator.gds
SHIFTER_GDS := build/layout/jorsa_comparator_shifter.gds
DRIVERS_GDS := build/layout/jorsa_drivers.gds

.PHONY: layout pex cdac-plot bootstrap-plot comparator-plot drivers-plot

layout: $(CDAC_GDS) $(BOOTSTRAP_GDS) $(COMPARATOR_GDS) $(SHIFTER_GDS) $(DRIVERS_GDS)
	$(KLAYOUT_PYTHON) layout/kit_rules.py $(CDAC_GDS)
	$(KLAYOUT_PYTHON) layout/kit_rules.py $(BOOTSTRAP_GDS)
	$(KLAYOUT_PYTHON) layout/kit_rules.py $(COMPARATOR_GDS)
	$(KLAYOUT_PYTHON) layout/kit_rules.py $(SHIFTER_GDS)
	$(KLAYOUT_PYTHON) layout/kit_rules.py $(DRIVERS_GDS)

$(CDAC_GDS): layout/jorsa_cdac.py
	$(KLAYOUT_PYTHON) layout/jorsa_cdac.py $@

# The kit's PCells draw the transistors, the capacitors and the isolated wells.
$(BOOTSTRAP_GDS): layout/jorsa_bootstrap.py layout/kit_drawing.py
	$(KLAYOUT_PYTHON) layout/jorsa_bootstrap.py $@

$(COMPARATOR_GDS): layout/jorsa_comparator.py layout/kit_drawing.py
	$(KLAYOUT_PYTHON) layout/jorsa_comparator.py $@

$(SHIFTER_GDS): layout/jorsa_comparator_shifter.py layout/kit_drawing.py
	$(KLAYOUT_PYTHON) layout/jorsa_comparator_shifter.py $@

$(DRIVERS_GDS): layout/jorsa_drivers.py layout/kit_drawing.py
	$(KLAYOUT_PYTHON) layout/jorsa_drivers.py $@

pex: layout $(VENV)/done
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/cdac.toml
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/bootstrap.toml
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/comparator.toml
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/drivers.toml

# pictures for the documents, committed
cdac-plot: $(CDAC_GDS)
	$(KLAYOUT_PYTHON) layout/plot_layout.py cdac $(CDAC_GDS) doc/plots/cdac_layout.png

bootstrap-plot: $(BOOTSTRAP_GDS)
	$(KLAYOUT_PYTHON) layout/plot_layout.py bootstrap $(BOOTSTRAP_GDS) doc/plots/bootstrap_layout.png

comparator-plot: $(COMPARATOR_GDS)
	$(KLAYOUT_PYTHON) layout/plot_layout.py comparator $(COMPARATOR_GDS) doc/plots/comparator_layout.png

drivers-plot: $(DRIVERS_GDS)
	$(KLAYOUT_PYTHON) layout/plot_layout.py drivers $(DRIVERS_GDS) doc/plots/drivers_layout.png

# placed and routed logic on the kit's OpenROAD flow, timed at the slow and fast corners,
# and written as a SPICE subcircuit on the kit's cells (build/flow/jorsa_logic.sp)
.PHONY: logic flow

flow:
	flow/run_flow.sh build/flow

logic: flow
	$(MAKE) logic-test

# datasheet and its plots from the records of make corners, make mc and make model
.PHONY: datasheet

datasheet: $(VENV)/done
	$(PYTHON) benches/datasheet.py

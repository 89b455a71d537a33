# gopen-residue: build, bench and sign-off
PYTHON ?= python3
# the kit tools' Python, which has the klayout module
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
# simulations at a time in make crossed
CROSSED_JOBS ?= 2

.PHONY: all rtl ip layout plots test logic flow model records datasheet-plots stage stage-cpu check signoff crossed clean

all: rtl ip layout

rtl: build/rtl/cal_ctrl.vvp

build/rtl/cal_ctrl.vvp: rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s cal_ctrl_cosim $^

ip: ip/trim_coupling.sp

ip/trim_coupling.sp: scripts/gen_trim_coupling.py
	$(PYTHON) $< > $@

# drawn cells, with devices from Magic's own generator
LAYOUT_SOURCES := $(wildcard layout/*.py)
layout: build/gds/ota_main.gds build/gds/ota_aux.gds

build/gds/ota_main.gds build/gds/ota_aux.gds &: $(LAYOUT_SOURCES)
	$(PYTHON_EXE) layout/draw_otas.py

# PNG views of the drawn cells, committed in doc/
plots: layout
	$(PYTHON_EXE) layout/plot_cells.py

test: all
	$(PYTHON) -m pytest -q tests

# calibration logic benches in Icarus
logic:
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic $(PYTHON) benches/logic.py

# cal_ctrl through the stock OpenROAD flow, in build/flow
flow:
	bash flow/run_flow.sh

# model bench (block runs that give the model its parameters) at one corner
model: all
	$(SIGNOFF) sim signoff/residue.toml model --corner $(CORNER)

# Model records too long for CI, at every corner, from the parameters that the model bench of a finished
# sign-off run wrote: 1000 noisy calibrations, a long spectrum near Nyquist and a full-scale ramp.
RUN ?= build/signoff/residue/spec
MODEL ?= build/records
RECORD_CORNERS ?= tt ss_cold ss_hot ff_hot
SEEDS ?= 1000
records:
	@mkdir -p $(MODEL); status=0; for corner in $(RECORD_CORNERS); do \
		$(PYTHON) scripts/model_records.py run $(RUN)/model/$$corner/parameters.txt $(MODEL)/$$corner \
			--seeds $(SEEDS) > $(MODEL)/$$corner.log || { status=1; cat $(MODEL)/$$corner.log; }; \
	done; \
	$(PYTHON) scripts/model_records.py table $(addprefix $(MODEL)/,$(RECORD_CORNERS)) > $(MODEL)/table.md || status=1; \
	cat $(MODEL)/table.md; exit $$status

# the datasheet's plots in doc/, from a finished sign-off run and the model records
datasheet-plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib numpy
	$(PYTHON) scripts/datasheet_plots.py $(RUN) --model $(MODEL) --out doc

# one bench at one corner while designing, e.g. make stage CORNER=ss_cold
stage: all
	$(SIGNOFF) sim signoff/residue.toml stage --corner $(CORNER)

# CPU time of one stage run at tt (user and system seconds of signoff and its ngspice child)
stage-cpu: all
	/usr/bin/time -f "stage run at tt: %U s user, %S s system" $(SIGNOFF) sim signoff/residue.toml stage --corner tt --samples 0 --out build/stage-cpu

signoff: all
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# block benches at the crossed corners, outside CI; the table goes into doc/crossed_corners.rst
crossed: all
	@mkdir -p build/crossed
	@commit=$$(git rev-parse --short HEAD); changed=$$(git status --short ip/ benches/ | grep -q . && echo --local-changes); \
	/usr/bin/time -o build/crossed/cpu.txt -f "%U %S" $(SIGNOFF) run corners/crossed.toml -j $(CROSSED_JOBS); status=$$?; \
	seconds=$$(tail -n 1 build/crossed/cpu.txt | awk '{print $$1 + $$2}'); \
	$(PYTHON) scripts/crossed_table.py build/signoff/crossed/spec/values.csv corners/crossed.toml \
		--record doc/crossed_corners.rst --commit $$commit --cpu-seconds $$seconds --jobs $(CROSSED_JOBS) $$changed || status=1; \
	exit $$status

check: test signoff
	@echo "Pending items (signoff/pending):"; cat signoff/pending

clean:
	rm -rf build

# gopen-residue: build, bench and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all rtl ip test stage stage-cpu check signoff clean

all: rtl ip

rtl: build/rtl/cal_ctrl.vvp

build/rtl/cal_ctrl.vvp: rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s cal_ctrl_cosim $^

ip: ip/trim_coupling.sp

ip/trim_coupling.sp: scripts/gen_trim_coupling.py
	$(PYTHON) $< > $@

test: all
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing, e.g. make stage CORNER=ss_cold
stage: all
	$(SIGNOFF) sim signoff/residue.toml stage --corner $(CORNER)

# CPU time of one stage run at tt (user and system seconds of signoff and its ngspice child)
stage-cpu: all
	/usr/bin/time -f "stage run at tt: %U s user, %S s system" $(SIGNOFF) sim signoff/residue.toml stage --corner tt --samples 0 --out build/stage-cpu

signoff: all
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

check: test signoff
	@echo "Pending items (signoff/pending):"; cat signoff/pending

clean:
	rm -rf build

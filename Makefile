# junrot: second-order delta-sigma modulator on IHP SG13G2

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/junrot.toml
# every configuration but the locked limits that they include
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all loop rtl gds tables test pytest signoff lock clean

all: loop

# whole loop at tt, precision speed, 0 V input
loop: rtl gds
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --at scan=0 --at vdiff=0 -j 1 --out build/loop

rtl: build/dwa.vvp

build/dwa.vvp: rtl/dwa.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# the drawn core of integrator 1, always redrawn (a few seconds); the kit's PCells come from the
# Python that carries KLayout's module (PYTHON_EXE), or from klayout -zz
gds:
	$(PYTHON) layout/integrator1_core.py build/gds/integrator1_core.gds

tables:
	$(PYTHON) -m junrot.sizing junrot/tables
	$(PYTHON) -m junrot.delays junrot/tables

pytest:
	$(PYTHON) -m pytest -q tests

# the commit and the state of the tree go beside the reports, for the README's table
signoff: rtl gds
	$(SIGNOFF) lock
	mkdir -p build
	git rev-parse --short HEAD > build/commit
	if [ -z "$$(git status --porcelain)" ]; then echo clean; else echo modified; fi > build/tree
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(JOBS) || status=1; done; exit $$status

test: pytest signoff

# refresh the locked files; CI uses the committed copy
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec

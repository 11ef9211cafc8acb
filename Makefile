# junrot: second-order delta-sigma modulator on IHP SG13G2

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/junrot.toml
JOBS ?= $(shell nproc)

.PHONY: all loop rtl tables test pytest signoff lock clean

all: loop

# whole loop at tt, precision speed, 0 V input
loop: rtl
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --at scan=0 --at vdiff=0 -j 1 --out build/loop

rtl: build/dwa.vvp

build/dwa.vvp: rtl/dwa.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

tables:
	$(PYTHON) -m junrot.sizing junrot/tables
	$(PYTHON) -m junrot.delays junrot/tables

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) lock
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

test: pytest signoff

# refresh the locked files; CI uses the committed copy
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec

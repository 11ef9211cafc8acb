# junrot: second-order delta-sigma modulator on IHP SG13G2

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/junrot.toml
# every configuration but the locked limits that they include
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all loop reference model datasheet crossings loop-mismatch rtl dwa-sim dwa-flow gds extract tables test pytest signoff lock clean

all: loop

# Whole loop at tt, precision speed, 0 V input. loop_main is the loop bench's command under a name
# that no row uses, so the agreement rows, which have no figure yet, do not fail the run. The bench
# writes its log into the run folder, which is followed here a piece at a time.
loop: rtl extract
	@rm -rf build/loop build/loop.txt
	@$(SIGNOFF) sim $(CONFIG) loop_main --corner tt --at scan=0 --at vdiff=0 --out build/loop \
	    > build/loop.txt 2>&1 & pid=$$!; log=; \
	while [ -z "$$log" ] && kill -0 $$pid 2>/dev/null; do \
	    sleep 1; log=$$(find build/loop -name command.log 2>/dev/null); done; \
	[ -z "$$log" ] || tail -n +1 -s 2 --pid=$$pid -f $$log; \
	wait $$pid; status=$$?; cat build/loop.txt; exit $$status

# the whole loop at tt at the loop's settings and at tight ones: mean code, codes and integrator outputs compared
reference: rtl extract
	$(SIGNOFF) sim $(CONFIG) loop_reference --corner tt --at scan=0,1 --at vdiff=0.45 -j 2 --out build/reference

# the model bench at tt, both speeds: block runs, noise estimate and INL
model: rtl extract
	$(SIGNOFF) sim $(CONFIG) model --corner tt --at scan=0,1 -j 2 --out build/model

# tables and plots of doc/datasheet.md from the last signoff run in build/
datasheet:
	$(PYTHON) -m junrot.datasheet

# Runs outside CI, recorded in doc/crossings.rst: every block's shortest bench at the crossings of the
# specification's ranges, and the loop with eight mismatch samples at tt in scan
CROSSINGS := ss_cold_low_bcs,ff_hot_low,ff_hot_high_wcs,ss_cold_high,sf,fs
BLOCK_BENCHES := ota1_dc ota1_loop ota2_dc ota2_loop blk_bias blk_bootstrap_switch blk_dac_unit flash settle startup

crossings: rtl extract
	$(SIGNOFF) sim studies/crossings.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	    --out build/crossings

loop-mismatch: rtl extract
	$(SIGNOFF) sim studies/loop_mismatch.toml loop --corner tt --at scan=1 --at vdiff=-0.45,0.45 --samples 8 \
	    -j $(JOBS) --out build/loop_mismatch

rtl: build/dwa.vvp

build/dwa.vvp: rtl/dwa.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# the DWA's self-checking bench and reset test, and its stock OpenROAD flow (about 3 CPU minutes)
dwa-sim:
	$(PYTHON) -m junrot.dwa_sim build/dwa_sim

dwa-flow:
	$(PYTHON) flow/dwa_flow.py build/dwa_flow

# the drawn core of integrator 1, always redrawn (a few seconds); the kit's PCells come from the
# Python that carries KLayout's module (PYTHON_EXE), or from klayout -zz
gds:
	$(PYTHON) layout/integrator1_core.py build/gds/integrator1_core.gds

# Magic's extraction of the drawn core with its fingers merged, which every loop run simulates
extract: gds
	$(SIGNOFF) extract -D merged= signoff/integrator1.toml integrator1_core --to build/extracted/magic
	$(PYTHON) -m junrot.fingers build/extracted/magic/integrator1_core.spice build/extracted/integrator1_core.merged.spice

tables:
	$(PYTHON) -m junrot.sizing junrot/tables
	$(PYTHON) -m junrot.delays junrot/tables

pytest:
	$(PYTHON) -m pytest -q tests

# The commit and the state of the tree go beside the reports, for the README's table. The
# configurations run side by side, since the analog one alone keeps only three cores busy.
signoff: rtl extract
	$(SIGNOFF) lock
	mkdir -p build
	git rev-parse --short HEAD > build/commit
	if [ -z "$$(git status --porcelain)" ]; then echo clean; else echo modified; fi > build/tree
	pids=; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	    $(SIGNOFF) run $$config -j $(JOBS) > build/signoff_$$name.log 2>&1 & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff_$$(basename $$config .toml).log; done; exit $$status

test: pytest signoff

# refresh the locked files; CI uses the committed copy
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec

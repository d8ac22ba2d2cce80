CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LONGEST := signoff/foupipe.toml
VVP := build/rtl/foupipe_cosim.vvp
RTL := rtl/foupipe_align.sv tb/cosim/foupipe_cosim.sv

.PHONY: all tools rtl sine bench flow datasheet ramp-peaks mdac1-predictive-cut wake-valid stage-check crossings layout picture unit test clean

all: rtl

# TOOLS
# ngspice, Icarus Verilog and signoff come with the machine, and the Python
# packages are installed here, so that a missing one stops a run before it simulates.
tools:
	@for tool in ngspice iverilog signoff python3; do \
	  command -v $$tool >/dev/null 2>&1 || { echo "error: $$tool is not installed" >&2; exit 1; }; \
	done
	python3 -m pip install --quiet --disable-pip-version-check pytest matplotlib

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s foupipe_cosim $(RTL)

# MAIN JOB
sine: tools rtl
	signoff sim signoff/foupipe.toml sine --corner $(CORNER) --out build/sine/$(CORNER)
	python3 tb/plot_sine.py build/sine/$(CORNER) build/sine/sine_$(CORNER).png

bench: rtl
	signoff sim signoff/foupipe.toml $(BENCH) --corner $(CORNER) --out build/bench/$(BENCH)_$(CORNER)

# The logic through the stock OpenROAD flow in build/flow, then its figures.
flow:
	python3 flow/run.py build/flow

# RECORDED RUNS
# The ramp bench stays out of signoff/, where every configuration runs in CI.
ramp-peaks: CORNER = ss_cold
ramp-peaks: rtl
	signoff sim tb/ramp_peaks.toml ramp_peaks --corner $(CORNER) --out build/peaks/sim -j 1

# Phase 2 cut by 2 ns at the speed corner, where the predictive residue settles least.
mdac1-predictive-cut: CORNER = ss_hot
mdac1-predictive-cut: rtl
	signoff sim signoff/foupipe.toml mdac1_gain --corner $(CORNER) --at cut=2e-9 --out build/predictive_cut/sim -j 1

# The wake bench with 200 ns of power-down, released at the same place in the clk cycle,
# and its record run on to the same 804 ns after the release.
wake-valid: rtl
	signoff sim signoff/foupipe.toml wake --corner $(CORNER) --at asleep=356e-9 --at release=556e-9 --at stop=1360e-9 --out build/wake_valid/$(CORNER) -j 1

# One plain stage loaded by the next, every decision after the opposite one, at any corner.
stage-check:
	signoff sim tb/stage_check.toml stage_check --corner $(CORNER) --out build/stage_check/$(CORNER) -j 1

# CROSSINGS
# Each block's shortest bench, once, at the corners that the locked set leaves out, then the
# comparator's input common mode at ss_cold, and the clock generator and the master-switch
# booster at the locked corners.
# A failed run does not stop the others, and the target fails at the end. The CPU time of
# every run is appended to build/crossings/cpu.txt.
CROSSING_CORNERS := ff_hot_low ss_cold_high ss_cold_bcs ss_hot_bcs ff_hot_wcs
CROSSING_BENCHES := comp_offset amp_window loop bias_start clockgen_check clockgen_release clockgen_boundary boost_stress
LOCKED_BENCHES := clockgen_check clockgen_release clockgen_boundary boost_stress
COMMON_MODES := 0.45 0.55 0.65
LOCKED_CORNERS := tt ss_cold ss_hot ff_hot
CROSSING_SIM = /usr/bin/time -a -o build/crossings/cpu.txt -f "$$bench $$corner $$at %U s" \
	signoff sim tb/crossings.toml $$bench --corner $$corner --samples 0 -j 1

crossings:
	@test -x /usr/bin/time || { echo "error: /usr/bin/time is not installed (Debian package time)" >&2; exit 1; }
	mkdir -p build/crossings
	status=0; \
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do at=; \
	  $(CROSSING_SIM) --out build/crossings/$$bench/$$corner || status=1; \
	done; done; \
	bench=comp_common; corner=ss_cold; for common in $(COMMON_MODES); do at=common=$$common; \
	  $(CROSSING_SIM) --at $$at --out build/crossings/$$bench/$$corner/$$common || status=1; \
	done; \
	at=; for corner in $(LOCKED_CORNERS); do for bench in $(LOCKED_BENCHES); do \
	  $(CROSSING_SIM) --out build/crossings/$$bench/$$corner || status=1; \
	done; done; \
	exit $$status

# LAYOUT
# Magic falls back to its console after a script error, so stdin is closed and the GDS is
# checked afterwards. LVS compares the layout with the cell less its estimated wire loads,
# which the extraction replaces.
layout:
	rm -f build/layout/mdac_cds.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/mdac_cds.tcl </dev/null
	test -s build/layout/mdac_cds.gds
	sed '/^\* WIRE LOADS/,/^\.ends/{/^XCW/d}' ip/mdac_cds.sp > build/layout/mdac_cds.sp
	! grep -q cparasitic build/layout/mdac_cds.sp

# The picture of the layout in doc/, drawn with the kit's layer colours.
picture: layout
	klayout -zz -rd gds=build/layout/mdac_cds.gds -rd png=doc/mdac_cds_layout.png -r layout/picture.py

# DATASHEET
# The specification table and the pictures of doc/datasheet.md, from the sign-off run left in
# build/signoff/foupipe by make test, which RUN names (for example RUN="the CI run of commit abc1234").
SPEC := build/signoff/foupipe/spec
datasheet:
	@test -n "$(RUN)" || { echo "error: RUN must name the sign-off run" >&2; exit 1; }
	python3 doc/tables.py $(SPEC) --run "$(RUN)"
	python3 tb/plot_sine.py $(SPEC)/sine/tt doc/sine_tt.png
	python3 model/plot.py $(SPEC)/model/tt doc/model_spectrum_tt.png doc/model_dnl_tt.png

# TESTS
unit:
	python3 -m pytest -q tests

# The shorter configurations run beside the longest one, which keeps the terminal,
# and their logs are printed after it.
test: rtl layout unit
	@status=0; pids=""; others="$(filter-out $(LONGEST),$(CONFIGS))"; \
	for config in $$others; do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(LONGEST) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $$others; do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

clean:
	rm -rf build

CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/foupipe_cosim.vvp
RTL := rtl/foupipe_align.sv tb/cosim/foupipe_cosim.sv

.PHONY: all tools rtl sine bench ramp-peaks mdac1-predictive-cut stage-check unit test clean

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

# RECORDED RUNS
# The ramp bench stays out of signoff/, where every configuration runs in CI.
ramp-peaks: CORNER = ss_cold
ramp-peaks: rtl
	signoff sim tb/ramp_peaks.toml ramp_peaks --corner $(CORNER) --out build/peaks/sim -j 1

# Phase 2 cut by 2 ns at the speed corner, where the predictive residue settles least.
mdac1-predictive-cut: CORNER = ss_hot
mdac1-predictive-cut: rtl
	signoff sim signoff/foupipe.toml mdac1_gain --corner $(CORNER) --at cut=2e-9 --out build/predictive_cut/sim -j 1

# One plain stage loaded by the next, every decision after the opposite one, at any corner.
stage-check:
	signoff sim tb/stage_check.toml stage_check --corner $(CORNER) --out build/stage_check/$(CORNER) -j 1

# TESTS
unit:
	python3 -m pytest -q tests

test: rtl unit
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build

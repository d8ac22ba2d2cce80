CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/foupipe_cosim.vvp
RTL := rtl/foupipe_align.sv tb/cosim/foupipe_cosim.sv

.PHONY: all rtl sine bench ramp-peaks mdac1-predictive-cut unit test clean

all: rtl

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s foupipe_cosim $(RTL)

# MAIN JOB
sine: rtl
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

# TESTS
unit:
	python3 -m pytest -q tests

test: rtl unit
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build

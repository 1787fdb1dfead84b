SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PULSE_DIR := build/signoff/hunshape.sim.pulse/spec/pulse

.PHONY: all pulse test unit signoff crossings sink_current range_change runs clean

all: pulse

# the chain's pulse at typical on both ranges
pulse:
	$(SIGNOFF) sim signoff/hunshape.toml pulse --corner tt --samples 0
	mkdir -p build/pulse
	cp $(PULSE_DIR)/tt_rng_0/pulse.dat build/pulse/rng0.dat
	cp $(PULSE_DIR)/tt_rng_1/pulse.dat build/pulse/rng1.dat
	gnuplot doc/pulse.gp

test: unit signoff

unit:
	tclsh tests/all.tcl

signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# runs too long for CI, each with its own configuration under runs/
runs: crossings sink_current range_change

crossings:
	$(SIGNOFF) run runs/crossings.toml -j 2 -v

sink_current:
	$(SIGNOFF) run runs/sink_current.toml -j 2 -v

range_change:
	$(SIGNOFF) run runs/range_change.toml -j 2 -v

clean:
	rm -rf build

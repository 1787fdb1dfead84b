SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PULSE_DIR := build/signoff/hunshape.sim.pulse/spec/pulse

.PHONY: all plotter pulse test unit signoff clean

all: pulse

# gnuplot from the distribution, installed on first use
plotter:
	command -v gnuplot >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends gnuplot-nox >/dev/null; }

# the chain's pulse at typical on both ranges
pulse: plotter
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

clean:
	rm -rf build

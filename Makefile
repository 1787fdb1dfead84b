SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PULSE_DIR := build/signoff/hunshape.sim.pulse/spec/pulse
HOLD_DIR := build/signoff/hunshape.sim.hold/spec/hold
SPECTRUM_DIR := build/signoff/noise_record/spec/spectrum
COUNT_RATE_DIR := build/signoff/count_rate/spec/count_rate/tt
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all plotter pulse timing layout model picture corners area test unit signoff crossings crossings_mismatch sink_current input_offset range_change linearity_record noise_record count_rate kickback hold_mismatch sampling firing runs clean

all: pulse

# gnuplot from the distribution, installed on first use
plotter:
	command -v gnuplot >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends gnuplot-nox >/dev/null; }

# the chain's pulse at typical on both ranges, with the extracted core
pulse: plotter layout model
	$(SIGNOFF) sim signoff/hunshape.toml pulse --corner tt --samples 0
	mkdir -p build/pulse
	cp $(PULSE_DIR)/tt_rng_0/pulse.dat build/pulse/rng0.dat
	cp $(PULSE_DIR)/tt_rng_1/pulse.dat build/pulse/rng1.dat
	gnuplot doc/pulse.gp

# a hit read through held and released, at typical on the 0.5 us range
timing: plotter layout model
	$(SIGNOFF) sim signoff/hunshape.toml hold --corner tt --samples 0 --at rng=1 --at code=0
	mkdir -p build/timing
	cp $(HOLD_DIR)/tt_code_0*_rng_1*/hold.dat build/timing/hold.dat
	gnuplot doc/timing.gp

# the drawn core; Magic goes on after an error in a script, so the GDS that the script writes last is the proof
layout:
	rm -f build/layout/csa.gds
	$(MAGIC) layout/csa.tcl </dev/null
	test -s build/layout/csa.gds

# the Verilog-A model, which signoff loads into every simulation
model:
	mkdir -p build/model
	openvaf model/hunshape.va -o build/model/hunshape.osdi

picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/csa.gds doc/csa_layout.png

# the datasheet's pulses at three corners, from the pulse runs of the last make test
corners: plotter
	test -s build/signoff/hunshape/spec/pulse/tt_rng_0/pulse.dat
	gnuplot doc/corners.gp

area:
	$(PYTHON_EXE) layout/device_area.py spice

test: unit signoff

unit:
	tclsh tests/all.tcl

signoff: layout model
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# runs too long for CI, each with its own configuration under runs/
runs: crossings sink_current input_offset range_change linearity_record noise_record count_rate crossings_mismatch kickback hold_mismatch sampling firing

crossings:
	$(SIGNOFF) run runs/crossings.toml -j 2 -v

crossings_mismatch:
	$(SIGNOFF) run runs/crossings_mismatch.toml -j 2 -v

sink_current:
	$(SIGNOFF) run runs/sink_current.toml -j 2 -v

input_offset:
	$(SIGNOFF) run runs/input_offset.toml -j 2 -v

range_change:
	$(SIGNOFF) run runs/range_change.toml -j 2 -v

kickback:
	$(SIGNOFF) run runs/kickback.toml -j 2 -v

hold_mismatch:
	$(SIGNOFF) run runs/hold_mismatch.toml -j 2 -v

sampling:
	$(SIGNOFF) run runs/sampling.toml -j 2 -v

firing:
	$(SIGNOFF) run runs/firing.toml -j 2 -v

linearity_record:
	$(SIGNOFF) run runs/linearity_record.toml -j 2 -v

# the plot is drawn from the spectra of a run that ended with a verdict, failed or not
noise_record: plotter
	$(SIGNOFF) run runs/noise_record.toml -j 2 -v || status=$$?; \
	mkdir -p build/noise && \
	cp $(SPECTRUM_DIR)/tt_rng_0/enc_noise.dat build/noise/rng0.dat && \
	cp $(SPECTRUM_DIR)/tt_rng_1/enc_noise.dat build/noise/rng1.dat && \
	gnuplot doc/noise.gp && exit $${status:-0}

# the pile-up record on the model; the plot is drawn from a run that ended with a verdict, failed or not
count_rate: plotter model
	$(SIGNOFF) run runs/count_rate.toml -j 2 -v || status=$$?; \
	mkdir -p build/pileup && \
	cp $(COUNT_RATE_DIR)/count_rate.txt build/pileup/count_rate.txt && \
	cp $(COUNT_RATE_DIR)/train_2us_31khz.excerpt build/pileup/train_2us.excerpt && \
	cp $(COUNT_RATE_DIR)/train_0p5us_100khz.excerpt build/pileup/train_0p5us.excerpt && \
	gnuplot doc/pileup.gp && exit $${status:-0}

clean:
	rm -rf build

# soaquad: benches, tests and sign-off

SIGNOFF  ?= signoff
CONFIG   := signoff/soaquad.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3
T0       := 20e-9
PERIOD   := 10e-9

STIMULI  := benches/stimulus/ramp.inc benches/stimulus/sine.inc benches/stimulus/glitch.inc
DECODER  := build/soaquad_decoder.vvp

.PHONY: all build typ corners glitch handover driver cosim linearity test stimulus clean

all: build

build: $(DECODER) $(STIMULI)

$(DECODER): rtl/soaquad_decoder.sv benches/soaquad_decoder_cosim.v
	mkdir -p build
	iverilog -g2012 -o $@ benches/soaquad_decoder_cosim.v rtl/soaquad_decoder.sv

# The stimulus files are committed, and remade here whenever their generator changes.
stimulus: $(STIMULI)

benches/stimulus/%.inc: measure/stimulus.py
	mkdir -p benches/stimulus
	$(PYTHON) -m measure.stimulus $* --t0 $(T0) --period $(PERIOD) --out $@

typ: build
	$(SIGNOFF) sim $(CONFIG) ramp sine --corner typ
	$(SIGNOFF) sim $(CONFIG) linearity --corner typ --samples 0

corners: build
	$(SIGNOFF) sim $(CONFIG) ramp sine
	$(SIGNOFF) sim $(CONFIG) linearity

glitch: build
	$(SIGNOFF) sim $(CONFIG) glitch

handover: build
	$(SIGNOFF) sim $(CONFIG) handover --corner slow_cold

driver:
	$(SIGNOFF) sim $(CONFIG) driver --corner slow_cold,fast_hot

cosim: build
	$(SIGNOFF) sim $(CONFIG) cosim --corner typ

linearity:
	$(SIGNOFF) sim $(CONFIG) linearity

test: build
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build

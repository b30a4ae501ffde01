# soaquad: benches, tests and sign-off

SIGNOFF  ?= signoff
CONFIG   := signoff/soaquad.toml
CROSSED  := crossed/soaquad_crossed.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3
PYTHON_EXE ?= python3
T0       := 20e-9
PERIOD   := 10e-9

STIMULI  := benches/stimulus/ramp.inc benches/stimulus/sine.inc benches/stimulus/glitch.inc
DECODER  := build/soaquad_decoder.vvp

.PHONY: all build layout post typ corners glitch handover driver cosim linearity crossed test stimulus clean

all: build

build: $(DECODER) $(STIMULI) layout

$(DECODER): rtl/soaquad_decoder.sv benches/soaquad_decoder_cosim.v
	mkdir -p build
	iverilog -g2012 -o $@ benches/soaquad_decoder_cosim.v rtl/soaquad_decoder.sv

# The array's GDS and picture, Magic's netlist of it, and that netlist with identical
# fingers merged, which both configurations name as the array's extraction.
# PYTHON_EXE must have the klayout module.
EXTRACTED := build/extracted/soaquad_array_merged.spice

layout: $(EXTRACTED)

build/gds/soaquad_array.gds: layout/soaquad_array.py
	$(PYTHON_EXE) layout/soaquad_array.py $@ doc/soaquad_array.png

build/extracted/soaquad_array.spice: build/gds/soaquad_array.gds cells/soaquad_array.spice
	$(SIGNOFF) extract signoff/soaquad_array.toml soaquad_array -D ext=

$(EXTRACTED): build/extracted/soaquad_array.spice layout/merge_extracted.py
	$(PYTHON) layout/merge_extracted.py $< $@

# The stimulus files are committed, and remade here whenever their generator changes.
stimulus: $(STIMULI)

benches/stimulus/%.inc: measure/stimulus.py
	mkdir -p benches/stimulus
	$(PYTHON) -m measure.stimulus $* --t0 $(T0) --period $(PERIOD) --out $@

# whole-DAC transients on the extracted array
post: build
	$(SIGNOFF) sim $(CONFIG) ramp sine glitch --corner typ

typ: build
	$(SIGNOFF) sim $(CONFIG) ramp sine --corner typ
	$(SIGNOFF) sim $(CONFIG) linearity --corner typ --samples 0

corners: build
	$(SIGNOFF) sim $(CONFIG) ramp sine
	$(SIGNOFF) sim $(CONFIG) linearity

glitch: build
	$(SIGNOFF) sim $(CONFIG) glitch

handover: build
	$(SIGNOFF) sim $(CONFIG) handover --corner slow_cold,fast_hot

driver:
	$(SIGNOFF) sim $(CONFIG) driver --corner slow_cold,fast_hot

cosim: build
	$(SIGNOFF) sim $(CONFIG) cosim --corner typ

linearity:
	$(SIGNOFF) sim $(CONFIG) linearity

# Crossings of the ranges that the locked corners leave out, run once outside CI.
# ss and ff at the other supply or temperature are the locked corners with --at.
CROSSED_BENCHES := linearity handover driver glitch
crossed: build
	$(SIGNOFF) sim $(CROSSED) $(CROSSED_BENCHES) --corner slow_cold --at vdd=1.32
	$(SIGNOFF) sim $(CROSSED) $(CROSSED_BENCHES) --corner slow_cold --at temp=85
	$(SIGNOFF) sim $(CROSSED) $(CROSSED_BENCHES) --corner fast_hot --at vdd=1.08
	$(SIGNOFF) sim $(CROSSED) $(CROSSED_BENCHES) --corner fast_hot --at vdd=1.08 --at temp=-40
	$(SIGNOFF) sim $(CROSSED) $(CROSSED_BENCHES) --corner sf_cold,sf_hot,fs_cold,fs_hot,slow_cold_bcs,fast_hot_wcs

test: build
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build

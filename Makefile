# soaquad: benches, tests and sign-off

SIGNOFF  ?= signoff
CONFIG   := signoff/soaquad.toml
CROSSED  := crossed/soaquad_crossed.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3
PYTHON_EXE ?= python3
T0       := 20e-9
PERIOD   := 10e-9

STIMULI  := benches/stimulus/ramp.inc benches/stimulus/sine.inc benches/stimulus/glitch.inc \
            benches/stimulus/model_steps.inc
DECODER  := build/soaquad_decoder.vvp

.PHONY: all build layout core-wires post typ corners glitch handover driver cosim linearity model model-check decoder flow datasheet noise crossed clock-stop ground test stimulus clean

all: build

build: $(DECODER) $(STIMULI) layout

$(DECODER): rtl/soaquad_decoder.sv benches/soaquad_decoder_cosim.v
	mkdir -p build
	iverilog -g2012 -o $@ benches/soaquad_decoder_cosim.v rtl/soaquad_decoder.sv

# The array's GDS and picture, Magic's netlist of it, and that netlist with identical
# fingers merged, which both configurations name as the array's extraction.
# PYTHON_EXE must have the klayout module.
EXTRACTED := build/extracted/soaquad_array_merged.spice
METAL     := build/extracted/soaquad_array_metal.spice
CORE      := build/gds/soaquad_core.gds
CORE_EXTRACTED := build/extracted/soaquad_core_merged.spice
CORE_LEAVES := build/gds/soaquad_array.gds build/gds/soaquad_driver.gds build/gds/soaquad_bias.gds build/gds/soaquad_load.gds

DRIVER    := build/extracted/soaquad_driver_merged.spice

layout: $(EXTRACTED) $(METAL) $(DRIVER) build/extracted/soaquad_bias_merged.spice $(CORE_EXTRACTED)

build/gds/soaquad_array.gds: layout/soaquad_array.py
	$(PYTHON_EXE) layout/soaquad_array.py $@ doc/soaquad_array.png

# The bias, merged as the array is, and the loads, whose four resistors are simulated from
# Magic's own netlist
build/gds/soaquad_bias.gds: layout/soaquad_bias.py
	$(PYTHON_EXE) layout/soaquad_bias.py $@ doc/soaquad_bias.png

build/extracted/soaquad_bias.spice: build/gds/soaquad_bias.gds cells/soaquad_bias.spice
	$(SIGNOFF) extract signoff/soaquad_bias.toml soaquad_bias -D ext=

build/extracted/soaquad_bias_merged.spice: build/extracted/soaquad_bias.spice layout/merge_extracted.py
	$(PYTHON) layout/merge_extracted.py $< $@

build/gds/soaquad_load.gds: layout/soaquad_load.py
	$(PYTHON_EXE) layout/soaquad_load.py $@ doc/soaquad_load.png

build/extracted/soaquad_load.spice: build/gds/soaquad_load.gds cells/soaquad_load.spice
	$(SIGNOFF) extract signoff/soaquad_load.toml soaquad_load

build/extracted/soaquad_array.spice: build/gds/soaquad_array.gds cells/soaquad_array.spice
	$(SIGNOFF) extract signoff/soaquad_array.toml soaquad_array -D ext=

$(EXTRACTED): build/extracted/soaquad_array.spice layout/merge_extracted.py
	$(PYTHON) layout/merge_extracted.py $< $@

# The driver, drawn once and placed 12 times by the core, in the same three steps.
build/gds/soaquad_driver.gds: layout/soaquad_driver.py
	$(PYTHON_EXE) layout/soaquad_driver.py $@ doc/soaquad_driver.png

build/extracted/soaquad_driver.spice: build/gds/soaquad_driver.gds cells/soaquad_driver.spice
	$(SIGNOFF) extract signoff/soaquad_driver.toml soaquad_driver -D ext=

$(DRIVER): build/extracted/soaquad_driver.spice layout/merge_extracted.py
	$(PYTHON) layout/merge_extracted.py $< $@

# The metal-only extraction for the ground bench: signoff's resistance extraction, then Magic
# again on its flat GDS without the tap contacts (about 3 min of one core).
$(METAL): build/gds/soaquad_array.gds cells/soaquad_array.spice layout/metal_extract.py layout/soaquad_array_rc.toml
	$(PYTHON_EXE) layout/metal_extract.py build/gds/soaquad_array.gds cells/soaquad_array.spice $@

# The core: the four leaves' GDS placed and wired, with its LEF and picture, and its extraction
# merged as the array's is. The wire loads of the benches are read from Magic's netlist of the
# core (make core-wires; the file is committed).
$(CORE): layout/soaquad_core.py $(CORE_LEAVES)
	$(PYTHON_EXE) layout/soaquad_core.py $(CORE_LEAVES) $@ build/lef/soaquad_core.lef doc/soaquad_core.png

build/extracted/soaquad_core.spice: $(CORE) cells/soaquad.spice
	$(SIGNOFF) extract signoff/soaquad_core.toml soaquad_core -D ext=

$(CORE_EXTRACTED): build/extracted/soaquad_core.spice layout/merge_extracted.py
	$(PYTHON) layout/merge_extracted.py $< $@

core-wires: benches/core_wires.inc

benches/core_wires.inc: layout/core_wires.py cells/soaquad.spice build/extracted/soaquad_core.spice build/extracted/soaquad_load.spice
	$(PYTHON) layout/core_wires.py cells/soaquad.spice build/extracted/soaquad_core.spice build/extracted/soaquad_array.spice \
	  build/extracted/soaquad_driver.spice build/extracted/soaquad_bias.spice build/extracted/soaquad_load.spice $@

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

# The sine bench at every corner: the transistor bin-7 sine and the model's block simulations,
# then the model on the same codes and its 16384-sample spectrum in bin 7373.
model: build
	$(SIGNOFF) sim $(CONFIG) sine

# The model's block simulations and the model at typical, without the transistor sine,
# judged against the specification's 0.45 fs SFDR. A planted fault on a driver runs it.
MODEL_CHECK := build/model_check
model-check:
	$(SIGNOFF) sim model/model_check.toml model_check --corner typ --out $(MODEL_CHECK)
	$(PYTHON) -m measure.model judge $(MODEL_CHECK)/spec/model_check/typ/command.log signoff/soaquad.limits.toml

# The decoder's self-checking testbench around the model (Verilator) and its reset test
# (Icarus), and the decoder through the kit's stock OpenROAD flow (needs FLOW_HOME).
decoder:
	$(SIGNOFF) sim $(CONFIG) decoder

flow:
	bash flow/run.sh build/flow

# Datasheet curves at typical: the seeds' DC sweeps, the glitch bench and the sine bench,
# then the pictures in doc/ (needs matplotlib)
DATASHEET := build/datasheet
datasheet: build
	$(SIGNOFF) sim $(CONFIG) linearity --corner typ --out $(DATASHEET)/linearity -j 2
	$(SIGNOFF) sim $(CONFIG) glitch --corner typ --out $(DATASHEET)/glitch
	$(SIGNOFF) sim $(CONFIG) sine --corner typ --out $(DATASHEET)/sine
	$(PYTHON) -m measure.plots linearity $(DATASHEET)/linearity
	$(PYTHON) -m measure.plots glitch $(DATASHEET)/glitch
	$(PYTHON) -m measure.plots model $(DATASHEET)/sine

# Output noise at mid-scale from .noise, an estimate, at the three corners
noise: build
	$(SIGNOFF) sim $(CONFIG) noise

# Crossings of the ranges that the locked corners leave out, run once outside CI.
# ss and ff at the other supply or temperature are the locked corners with --at.
CROSSED_BENCHES := linearity handover driver glitch
crossed: build
	$(SIGNOFF) sim $(CROSSED) $(CROSSED_BENCHES) --corner slow_cold --at vdd=1.32
	$(SIGNOFF) sim $(CROSSED) $(CROSSED_BENCHES) --corner slow_cold --at temp=85
	$(SIGNOFF) sim $(CROSSED) $(CROSSED_BENCHES) --corner fast_hot --at vdd=1.08
	$(SIGNOFF) sim $(CROSSED) $(CROSSED_BENCHES) --corner fast_hot --at vdd=1.08 --at temp=-40
	$(SIGNOFF) sim $(CROSSED) $(CROSSED_BENCHES) --corner sf_cold,sf_hot,fs_cold,fs_hot,slow_cold_bcs,fast_hot_wcs

# Clock stops outside CI: cell 11 with its driver on the array over the clock-stop bench's
# stops, the driver at 1 MS/s and 10 kS/s, and the clock-stop bench at the hot crossings
clock-stop: build
	$(SIGNOFF) sim $(CONFIG) cell_stop driver_rate -j 3 --out build/clock_stop/locked
	$(SIGNOFF) sim $(CROSSED) clock_stop --corner slow_cold --at temp=85 --out build/clock_stop/ss_hot
	$(SIGNOFF) sim $(CROSSED) clock_stop --corner fast_hot --at vdd=1.08 --out build/clock_stop/ff_low
	$(SIGNOFF) sim $(CROSSED) clock_stop --corner sf_hot,fs_hot,fast_hot_wcs -j 3 --out build/clock_stop/crossed

# All 256 codes through both pairs at typical, mismatch-free, on the metal-only and the C-only
# extractions side by side: INL, DNL and full scale of each, and the shifts
ground: layout
	$(PYTHON) -m measure.ground --sweep build/ground

# The configurations run side by side. The whole DAC's configuration runs the long transients,
# which set the wall time, so the block configurations run at a lower priority and take the cores
# that those transients and the faults leave idle. pytest runs beside them. Each log is printed
# once every run has ended.
test: build
	mkdir -p build/test && rm -f build/test/*.status build/test/*.log
	( $(PYTHON) -m pytest -q tests > build/test/pytest.log 2>&1; echo $$? > build/test/pytest.status ) & \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  priority=10; [ "$$config" = "$(CONFIG)" ] && priority=0; \
	  ( nice -n $$priority $(SIGNOFF) run $$config > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.status ) & \
	done; wait
	cat build/test/pytest.log
	status=0; [ "$$(cat build/test/pytest.status 2>/dev/null)" = 0 ] || status=1; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/test/$$name.log; \
	  [ "$$(cat build/test/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

clean:
	rm -rf build

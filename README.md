# soaquad

soaquad is an 8-bit, 100 MS/s current-steering DAC on IHP SG13G2 (sg13_lv devices, one 1.2 V supply) for the waveform generator of a microcontroller. Every cell uses quad switching: a cell has two differential switch pairs and hands its current from one pair to the other on every clock edge, whatever the data. The switching glitch is then the same in every period, so it lands as an offset and as tones at the clock and its harmonics, not as distortion in band.

The DAC has a cascode NMOS bias fed by a 10 uA reference, a cascoded array of 4 uA unit sources (5 binary cells of 1 to 16 units and 7 thermometer cells of 32 units, 1.02 mA full scale), 12 quad switch cells, 12 latched drivers with make-before-break outputs, two 250 ohm rppd loads and a registered SystemVerilog decoder.

```
data[7:0] ─►┌──────────────┐ ctl[47:0] ┌──────────────────┐ gate[47:0] ┌─────────────────────────────┐ out_p ─► next stage
rst_n ──┬──►│ decoder (SV) │──────────►│ 12 drivers       │───────────►│ array                       │ out_n ─► (0.5 pF each)
clk ──┬─┼──►│ rising edge  │           │ falling-edge reg │            │ 255 LSB sources, 12 cascodes│   │
      │ │   └──────────────┘           │ make-before-break│            │ 12 quad switches, dummies   │  load: 2 x 250 Ω rppd
      │ └─────────────────────────────►│ reset preset     │            └──────────▲──────────────────┘   to vdda
      └───────────────────────────────►└──────────────────┘                       │
iref (10 µA from the bench) ─► bias (cascode NMOS mirror) ── vbn, vbc ─────────────┘
```

![The drawn array: the 16 by 16 unit matrix in its ring of dummies, the segment buses below it, and the row of cascodes and quad switches facing the drivers](doc/soaquad_array.png)

The array is drawn by layout/soaquad_array.py (`make layout`, which also writes the picture above). The 255 units and a spare fill a 16 by 16 matrix inside a ring of dummy units. Every thermometer segment has 8 units in each quadrant, placed with point symmetry about the centre, and the binary cells sit around the centre. Each segment's bus runs to its cascode, which stands beside its quad switch, so the long bus is on the cascode's source and every common node stays short. The array is 315 by 166 um.

The driver is drawn by layout/soaquad_driver.py as one cell of 24.0 by 43.74 um, which the core places 12 times under the switch row (picture in doc/soaquad_driver.png). Its four output stages stand as four identical 6 um columns at the top, each under its gate pin, with the same fixed wiring, and clkd reaches the four clocked pull-ups on one Metal2 track. The masters, the clock and reset gates, the holds and the pair sensing fill four rows below. signoff/soaquad_driver.toml signs the drawn driver off (DRC, LVS, extraction) and holds the clock-stop row on its merged extraction alone.

The array's 1 mA returns to vss through the drawn metal, which drops a few mV between the unit sources and the vss pin. The bias's reference device, its copy and the cascode resistor therefore take their ground from vss_sense, a current-free line from the centroid of the array's vss grid, so the units copy iref against their own ground. The grid has a Metal2 column in 13 of its 15 track gaps and a Metal2 collector under the matrix, which keeps the remaining spread of the sources small. signoff's extractions tie every substrate tap to one ideal node and cannot show this drop, so the ground bench simulates a metal-only extraction of the array (layout/metal_extract.py: the tap contacts removed, Magic's resistance extraction) beside the C-only one at typ and slow_cold.

## Results

Every figure below is judged on the extracted array: signoff simulates the merged netlist of the drawn array (layout/merge_extracted.py) in every bench, with the bias, drivers and loads as schematics. The figures come from the CI run of `bash .ci/run` on a clean clone of commit 7e0d7ea, which ran `signoff run` on signoff/soaquad.toml and signoff/soaquad_array.toml, both with SIGNOFF PASS. Corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs) and fast_hot (ff, 1.32 V, 85 C, bcs). Linearity figures are the worst of 20 mismatch seeds at each corner, taken over both switch pairs. Transient benches are mismatch-free, and so is the model, whose parameters the sine bench of the same run took from block simulations at each corner. What the run printed is kept in doc/runs/ci.txt. A second clean-clone run on commit bd3192d, which aims the planted driver fault at the row glitch_typ (the glitch limit at typ alone) and runs pytest beside the configurations, passed with SIGNOFF PASS in 53.9 min and 265 CPU min and printed the same figures (doc/runs/ci.txt, doc/runtime.rst). The commits after it change documents, records, the reason text of glitch_typ, and how measure/ground.py starts and waits for ngspice (it now uses the sine bench's functions); the ground bench at typ and make ground then gave the same figures.

| row | limit | typ | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| \|INL\|, worst of 20 seeds | 0.8 LSB | 0.272 | 0.301 | 0.252 | linearity |
| \|DNL\|, worst of 20 seeds | 0.5 LSB | 0.256 | 0.297 | 0.231 | linearity |
| \|INL\| of the array alone, worst of 20 seeds | 0.8 LSB | 0.272 | 0.301 | 0.252 | array_linearity |
| full-scale current | 0.9 to 1.1 mA | 1.033 | 1.023 | 1.051 | linearity |
| glitch, \|0x7F to 0x80 step less held 0x80\| | 2 pV s | 0.188 | 0.160 | 0.285 | glitch |
| SFDR, 128-sample sine in bin 7 | 48 dBc min | 58.92 | 58.81 | 58.89 | sine |
| power of vdda and vddd | 3.5 mW (typical) | 1.74 | 1.50 | 2.02 | sine |
| ramp steps outside 0 to 2 LSB | 0 | 0 | 0 | 0 | ramp |
| \|model SFDR less transistor SFDR\|, bin-7 sine | 3 dB | 0.07 | 0.69 | 0.17 | sine |
| SFDR at 0.45 fs, model (stretch: 50 dBc) | 45 dBc min | 66.4 | 66.4 | 66.4 | sine |
| decoder testbench mismatches, unknown outputs after reset | 0, 0 | 0, 0 | | | decoder |
| decoder flow: route violations, worst setup and hold slack | 0, 0 ns, 0 ns | 0, 1.323 ns, 0.147 ns | | | flow |

Rows of the project's own, from the same run:

| row | limit | typ | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| largest gate distance from its rail, clock stopped high and then low for 20 us (fraction of vddd) | 0.1 | 0.026 | 0.023 | 0.026 | clock_stop |
| glitch at typ alone, the row that the planted driver fault is judged on | 2 pV s | 0.188 | | | glitch |
| full scale, metal-only less C-only extraction of the array | -1 to 1 % | 0.21 % | 0.26 % | | ground |
| largest unit source above the vss pin at code 255, metal-only | 6 mV | 3.35 | 3.31 | | ground |
| mid-scale step, metal-only less C-only | 0.05 LSB | -0.008 | -0.008 | | ground |

The [datasheet](doc/datasheet.md) gives every row with its view and run, the crossings, the output noise and the main curves.

Other figures of the same run, which the specification does not bound:

| figure | typ | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| \|INL\| / \|DNL\| of the transient ramp, mismatch-free (LSB) | 0.019 / 0.020 | 0.017 / 0.022 | 0.021 / 0.020 | ramp |
| largest circuit spur, output less the ideal held codes (dBc) | -72.5 | -77.1 | -72.4 | sine |
| the same for the model on the same codes (dBc) | -79.2 | -74.2 | -77.9 | sine |
| 0x80 to 0x81 step less held 0x80 (pV s) | 0.123 | 0.133 | 0.117 | glitch |
| delay from the sampling edge to the output, area-equivalent (ns) | 5.73 | 5.99 | 5.60 | glitch |
| largest vbn drift over a record (mV) | 0.014 | 0.007 | 0.017 | ramp, sine, glitch |

Against the CI run on 06e60bc, with the first driver and point samples of the transistor sine, the linearity rows and full scale are unchanged to the printed digit, since the sense line changes nothing on the C-only extraction. The transient figures moved with the static driver and with the sampling. Read on the same typ record, interval means instead of point samples moved the bin-7 SFDR by -0.09 dB and the circuit spur by +1.9 dB (to -71.8 dBc), and left the model unchanged (doc/runs/model.txt). The static driver then moved the glitch from 0.205, 0.123 and 0.311 pV s to 0.188, 0.160 and 0.285 pV s (doc/runs/glitch.txt). The model's 0.45 fs SFDR rose from 63.2 and 59.6 dBc at typ and slow_cold to the quantisation floor of 66.4 dBc, and its agreement at slow_cold went from 0.32 to 0.69 dB. These two changes were not split between the driver and the sampling.

The ideal 8-bit DAC gives 59.0 dBc through the same sine measurement (its held output has the sinc droop), so the bin-7 SFDR sits on the quantisation floor. The circuit spur, the largest bin of the output's spectrum less that of the ideal held codes fitted in gain and delay, shows what the circuit adds below that floor (the third harmonic at typ and fast_hot, bin 14 at slow_cold).

The block benches give these figures for the static driver (doc/runs/driver.txt and doc/runs/clock_stop.txt on commit cda987f of the driver, doc/runs/handover.txt on commit 7e0d7ea). The rise skew at slow_cold is over its budget and stands in signoff/pending (gate_skew). The driver bench drives four MSB switch loads. The handover bench switches cells 0, 4 and 11 with their drivers on the extracted array, and a unit and a cascode beside the array give the Vdsat that each margin is taken from. The clock-stop bench holds clk high for 20 us and then low for 20 us, each time with the next code different, and takes the largest distance of any gate from its rail until the falling edge applies the code.

| figure | typ | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| clock to gate, rise / fall (ps) | 215 / 487-494 | 324-325 / 759-769 | 155-156 / 354-360 | driver |
| gate edges, rise 10-90 / fall 90-10 (ps) | 121 / 107-108 | 158 / 145-146 | 98-99 / 94-95 | driver |
| rising gate when the old gate starts to fall (fraction of vddd) | 0.966 | 0.972 | 0.968 | driver |
| driver setup / hold around the falling edge (ps) | 0 / 50 | 50 / 50 | 0 / 50 | driver |
| overlap of a pair's gates in a reset during operation (ps) | 0 | 0 | 0 | driver |
| energy per clock, one driver (pJ) | 0.385 | 0.296 | 0.500 | driver |
| largest gate distance from its rail, clock stopped (fraction of vddd, row 0.1) | 0.026 | 0.023 | 0.026 | clock_stop |
| smallest cascode / source margin through a handover (mV, design target 50) | | 74 / 137 | 384 / 99 | handover |
| clock-to-gate skew of cells 0, 4 and 11, rise / fall (ps, budget 5) | | 6.28 / 2.2 | 0.58 / 4.19 | handover |

With the driver before the static one, the same four block benches ran once, outside CI, at the ten crossings of the ranges that the locked corners leave out: ss at 1.32 V and -40 C and at 1.08 V and 85 C, ff at 1.08 V at both temperatures, sf and fs at 1.08 V at both temperatures, ss at -40 C with the passives bcs and ff at 85 C with the passives wcs (`make crossed`, doc/runs/crossed.txt). Every row these benches give is met at every crossing. The worst figures are INL 0.301 LSB and DNL 0.299 LSB over 20 seeds, a glitch of 0.351 pV s, a cascode margin of 75.7 mV and a source margin of 71.3 mV. The clock-to-gate rise skew between cells is 6.4 and 6.2 ps at the two ss crossings at 1.08 V, over its 5 ps budget as at slow_cold. With the static driver only the clock-stop bench has run at the crossings, at the five hot ones (ss and ff at 1.08 V and 85 C, sf and fs hot, ff hot with the passives wcs), where the largest gate distance is 0.023 to 0.026 of vddd (`make clock-stop`).

## Ports

| port | direction | description |
|---|---|---|
| data[7:0] | input | binary code, sampled on the rising edge of clk (setup 3.0 ns, hold 0.1 ns) |
| clk | input | conversion clock, CMOS levels, up to 100 MHz; it may stop high or low for any time |
| rst_n | input | asynchronous reset, active low, to the decoder and the drivers |
| iref | input | 10 uA reference current, sunk to vss; it is the vbn bus |
| out_p, out_n | output | current outputs with internal 250 ohm loads to vdda |
| vdda, vddd, vss | supply | analog (bias, array, loads), driver and common ground, 1.2 V nominal |

The clock may run at any rate up to 100 MHz, and the host may stop it high or low for as long as it likes: every node of the drivers is held by a static path or a keeper, so the gates keep the last code and the next one is applied by the first falling edge after the clock restarts. The clock_stop row shows this at every corner in the CI run on 7e0d7ea, and `make clock-stop` records cell 11 on the array through the same stops (the output within 0.09 mV of its level), the driver at 1 MS/s and 10 kS/s, and the hot crossings (doc/runs/clock_stop.txt).

A host may launch data on the same rising edge that samples it, as long as data changes no sooner than 0.1 ns after that edge at the port. The output follows the sampled code half a period later plus the driver delay (about 5.7 ns in all at typ), since the drivers retime every gate on the falling edge. The code current flows in out_p, so v(out_n) - v(out_p) rises with the code by 2.0 mV per LSB.

## Files

| folder | contents |
|---|---|
| cells/ | the analog blocks, one subcircuit a file: soaquad_bias, soaquad_array, soaquad_driver, soaquad_load, and the top soaquad |
| layout/ | the klayout.db scripts of the array and the driver, the merge of an extracted netlist, and the array's metal-only extraction with its configuration |
| rtl/ | soaquad_decoder.sv, its self-checking testbench (Verilator), its reset test (Icarus) and the script that runs both |
| model/ | soaquad_model.sv, the behavioural model, its testbench behind the decoder, and the configuration of make model-check |
| flow/ | the decoder's stock OpenROAD flow: configuration, SDC, track and routing settings, the timing script and the reader of its figures |
| benches/ | ngspice decks: linearity and array_linearity (one DC sweep, array_sweep.inc), ramp, the transistor sine (sine_run.inc), glitch, handover, driver, clock_stop (one driver's harness in driver_load.inc), cell_stop, driver_rate, noise; the model's block simulations (model_levels.inc, model_steps.inc); the decoder's d_cosim fragment and wrapper; stimulus/ holds the data sources that measure/stimulus.py writes |
| measure/ | post steps in Python (numpy and scipy): endpoint INL and DNL, coherent-FFT SFDR, glitch area, stimulus; the sine bench with the model (model.py), the ground bench (ground.py) and the datasheet's pictures (plots.py, matplotlib) |
| tests/ | pytest cases of the measurements; tests/cases holds the small bad input files; tests/faults holds the planted faults |
| signoff/ | the locked limits, the two configurations (the whole DAC, kind models, and the drawn array, kind analog) and the list of open items |
| crossed/ | the configuration of the crossed corners, which CI does not run |
| doc/ | datasheet, design review, design failures and run time; doc/runs keeps what the recorded runs printed |

## Set-up and use

The machine needs ngspice 45 with the Icarus shim, Icarus Verilog, Verilator 5, Yosys and OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, the IHP SG13G2 kit under $PDK_ROOT, a Python with KLayout's module named by $PYTHON_EXE, and the `signoff` command. Two commands set up the rest (make datasheet also needs matplotlib):

```
python3 -m pip install numpy scipy pytest
make build
```

| target | what it runs |
|---|---|
| make layout | the GDS (build/gds) and picture of the array and of the driver, their extractions and merged netlists, and the array's metal-only extraction for the ground bench |
| make typ | ramp and sine at typical, then the DC sweep at typical: INL, DNL, full-scale current and SFDR |
| make post | ramp, sine and glitch on the extracted array at typical |
| make corners | ramp and sine at the three corners, and the DC sweep with 20 mismatch seeds at each |
| make glitch | the glitch bench at the three corners |
| make handover | cells 0, 4 and 11 with their drivers at slow_cold and fast_hot: lowest common node, cascode and source margins through a handover, clock to gate of the three cells |
| make driver | one driver at slow_cold and fast_hot: delays, edges, crossing level, setup and hold |
| make cosim | the decoder in d_cosim alone: every ctl level against the quad code, clock to ctl delay |
| make crossed | linearity (20 seeds), handover, driver and glitch at the crossings of the ranges that the locked corners leave out |
| make clock-stop | cell 11 with its driver on the array over the clock stops, the driver at 1 MS/s and 10 kS/s, and the clock-stop bench at the hot crossings |
| make ground | all 256 codes on the metal-only and the C-only extraction of the array at typical: INL, DNL, full scale and their shifts |
| make model | the sine bench at the three corners: transistor bin-7 sine beside the model's block simulations, then the model's bin-7 and bin-7373 spectra |
| make model-check | the model's block simulations and the model at typical, without the transistor sine, judged against the 0.45 fs SFDR limit |
| make decoder | the decoder's self-checking testbench and reset test |
| make flow | the decoder through the stock OpenROAD flow into build/flow |
| make noise | output noise at mid-scale from .noise at the three corners, an estimate |
| make datasheet | the datasheet's runs at typical and its pictures in doc/ |
| make test | pytest and `signoff run` on each configuration in signoff/, side by side, the block configurations at a lower priority |

`signoff` is a tool that this project needs; it is installed on the machine and is not part of the project. It runs the benches at every corner and holds each figure to the specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every unmet row and every part of the specification not built yet. CI runs `bash .ci/run`, which installs what the project uses and calls `make test`.

## Behavioural model

model/soaquad_model.sv is a real-number SystemVerilog model of the drivers, the array and the loads, run in Verilator behind the decoder's RTL. On every falling edge of clk it takes the decoder's ctl, as the drivers do, and steps v_diff to the new code's level with one first-order time constant. Each cell adds a glitch area chosen by what the cell does (turns on, turns off or stays on) and by the pair that takes over (A or B), all measured against one common delay after the falling edge. A skew between the two handovers therefore stays in the areas and makes its spur near fs/2 - f. The model gives 32 samples a period, each the mean of its output over 1/32 of the period. The sine bench takes the transistors' samples the same way, as the mean of v_diff over each 1/32 of a period from the handover, because a point sample near a switching edge depends on where the edge falls and on the simulator's time grid, while the mean takes the edge's whole area, which is what the model's glitch areas describe. The same measurement code takes both spectra.

Every parameter comes from block simulations of the same run and corner, with no mismatch (measure/model.py):

| parameter | from |
|---|---|
| level of each cell, in each pair | DC sweep of the array with its bias and loads, each cell on alone (benches/model_levels.inc) |
| common delay and settling time constant | the four full-scale steps of the step record: area-equivalent delay, and the 20 to 80 % time |
| glitch areas of every cell (on, off and held on) into each pair, and the areas with every cell off | the step record of the whole DAC (benches/model_steps.inc), which turns each cell on and off alone in both handovers, fitted by least squares over its windows |

A window runs from the rising edge that samples a code to the next one, as in the glitch bench, so the kick of the decoder's outputs at that edge goes to the code that causes it. The sine bench runs the transistor bin-7 sine beside these block simulations, then the model on the same codes and on the 16384-sample sine in bin 7373. It prints the agreement of the two bin-7 SFDRs and the model's 0.45 fs SFDR, and also both circuit spurs, which show the agreement below the quantisation floor. full_scale_lag_ps tells how far a full-scale step runs ahead of the sum of its cells' own steps, a large-signal effect that a model of separate cells cannot carry.

## Decoder bench and flow

rtl/soaquad_decoder_tb.sv drives the decoder with every code in both phases, 4000 codes from a fixed-seed generator and five resets (four of them in the middle of the run), and feeds its ctl into the behavioural model with ideal parameters. Every cycle it checks the quad rule (one gate of the active pair high, both gates of the idle pair low), that every cell changes pairs, the cells against its own decoding of the code, the reset code, and the model's settled output against (2 code - 255) mV. rtl/soaquad_decoder_reset_tb.sv checks in Icarus that no ctl bit is unknown after reset. rtl/run_decoder_bench.py builds and runs both and prints decoder.failures and decoder.unknown_outputs.

flow/run.sh runs the kit's stock OpenROAD flow on the decoder with the slow and fast corners and a 5 % derate, then times the routed block at each corner in a session of its own. The SDC (flow/soaquad_decoder.sdc) gives data and rst_n the port timing above (maximum input delay 7.0 ns, minimum 0.1 ns), and ctl output delays against the falling edge that cover the driver bench's worst setup (50 ps at slow_cold, with 100 ps kept) and hold (50 ps).

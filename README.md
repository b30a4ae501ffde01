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

The driver is drawn by layout/soaquad_driver.py as one cell of 24.0 by 42.62 um, which the core places 12 times under the switch row (picture in doc/soaquad_driver.png). It stands as four identical 6 um columns, one a gate, each under its gate pin with its output stage at the top and its own master right below it, so every master and gate net is short and drawn the same way in every column. The shared gates (local clock, reset inverter, m_down, the joins, the idle NORs and the busy inverters) fill a band of two rows at the bottom, and the nets between band and columns run as Metal2 tracks over the tall vddd rail between them, which every column reaches at the same places. A first layout with the masters in rows under all four stages and routed lines coupled the two gates of a pair unevenly onto the pair sensing, which put the whole-DAC glitch at 1.79 pV s at typ; the columns give 0.098 pV s on the same bench (doc/failures.rst, Glitch from the drawn driver's coupling). signoff/soaquad_driver.toml signs the drawn driver off (DRC, LVS, extraction) and holds the clock-stop row on its merged extraction alone. The bias (66.46 by 55.60 um, layout/soaquad_bias.py) has its reference and copy interdigitated in one row of ten fingers between dummies, the two cascode replicas side by side and the pmos pair in one well, and the loads (20.66 by 10.01 um, layout/soaquad_load.py) stand side by side between dummy resistors. Each has its own configuration with one row on the block alone.

The array's 1 mA returns to vss through the drawn metal, which drops a few mV between the unit sources and the vss pin. The bias's reference device, its copy and the cascode resistor therefore take their ground from vss_sense, a current-free line from the centroid of the array's vss grid, so the units copy iref against their own ground. The grid has a Metal2 column in 13 of its 15 track gaps and a Metal2 collector under the matrix, which keeps the remaining spread of the sources small. signoff's extractions tie every substrate tap to one ideal node and cannot show this drop, so the ground bench simulates a metal-only extraction of the array (layout/metal_extract.py: the tap contacts removed, Magic's resistance extraction) beside the C-only one at typ and slow_cold.

![The drawn core: the array in the middle, the bias over it, the 12 drivers in a row under the switch row with the clk and rst_n trees below them, and the loads on the output rails at the right](doc/soaquad_core.png)

The core (soaquad_core, 356.8 by 323.8 um, 0.1156 mm²) is drawn by layout/soaquad_core.py from the four leaves' GDS (`make layout`). It keeps the array as drawn and takes every other position from it. The 12 drivers stand in one row under the switch row, each centred under its cell, and their gate pins meet the array's gate lines through a short jog on Metal3. The cells' gate pitches differ (6.46 um in cells 0 to 3, 6.97 um in cell 4, 6.08 um in cells 5 to 11), so every jog's Metal3 runs on as a stub until it matches the longest one, which gives all 48 gate lines 4.955 um of metal. Below the drivers, the ctl lines run straight down to the bottom edge, and clk and rst_n each rise from that edge through a tree of a root bar, two half spines, four quarter spines and a branch to each driver. A quarter spine runs down past its branches, and a branch with a longer horizontal run taps it higher and climbs less, so every path from the pin to a driver is 186.73 um long, equal to within 5 nm. The bias stands over the array with one Metal3 track a net between them (vbn, vbc, vss_sense, vss and vdda), and the loads stand right of the array on its output rails, which run on under them to the right edge. The drivers' vss and vddd rails are joined between the drivers and strapped on Metal4, and the array's vss joins the drivers' vss rail on both sides, so the core has one ground. LVS of the whole core is against cells/soaquad.spice, which holds only the leaf instances; the benches add the wire loads of benches/core_wires.inc. The same script writes the core's LEF (build/lef/soaquad_core.lef, CLASS BLOCK, every port a pin on its own metal and an obstruction over the outline on Metal1 to TopMetal1), which signoff's lef check reads against the layout. signoff/soaquad_core.toml signs the core off as one block: DRC, LVS of the whole core, extraction, the lef check, the planted fault fault_core_clock_branch (driver 7's clock branch left open, caught by LVS) and one row. The clock-to-gate skew over the 12 cells on the core's merged extraction is 6.76, 4.52 and 7.45 ps at typ, slow_cold and fast_hot with the column driver (CI run on 4895bd6), against the 5 ps budget; the first drawn driver gave 7.21, 5.94 and 7.53 ps (doc/runs/core_skew.txt). The seven thermometer cells, which differ only in their place on the trees and their gate lines, spread by 0.08 to 0.42 ps, and the rest comes from the binary cells' own switch loads, so the row stands in signoff/pending with gate_skew.

| port | edge | metal |
|---|---|---|
| ctl0 to ctl47 | bottom, under their drivers in cell order (4k+3 to 4k from the left in cell k) | Metal2 |
| clk, rst_n | bottom, at the roots of their trees | Metal4 |
| vddd, vss | left, at the ends of the straps over the drivers' rails | Metal4 |
| out_p, out_n | right, at the ends of the output rails | Metal4 |
| iref | top, the vbn line beside the bias | Metal4 |
| vdda | top, at the end of the supply trunk right of the bias | Metal5 |

## Results

Every figure below comes from the drawn core: signoff simulates the merged extractions of the drawn array, driver and bias and Magic's netlist of the drawn loads in every bench (each block's own configuration builds and checks it), and the whole-DAC benches add the wire loads that benches/core_wires.inc reads from the core's extraction. The figures come from the CI run of `bash .ci/run` on a clean clone of commit 4895bd6, the first with every block drawn; the rerun on 06a0549, which fixes the fault build below, exited 0 with SIGNOFF PASS for signoff/soaquad.toml (all five faults caught) in 55.0 min and 273 CPU min and printed the same figures. Every row of signoff/soaquad.toml passed there (spec 20 of 20). The array's, the driver's and the loads' configurations gave SIGNOFF PASS, the bias's and the core's SIGNOFF OPEN on their own rows, which stand in signoff/pending with their figures, and signoff/soaquad.toml failed its faults check on one item: the planted fault reference_fingers was not judged, because its build collided with another fault's build on the PCell library's temporary file, which commit 06a0549 fixes (Design failures, Two layout scripts at once). Corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs) and fast_hot (ff, 1.32 V, 85 C, bcs). Linearity figures are the worst of 20 mismatch seeds at each corner, taken over both switch pairs. Transient benches are mismatch-free, and so is the model, whose parameters the sine bench of the same run took from block simulations at each corner. What the run printed is kept in doc/runs/ci.txt, with the earlier runs of record after it.

| row | limit | typ | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| \|INL\|, worst of 20 seeds | 0.8 LSB | 0.284 | 0.342 | 0.247 | linearity |
| \|DNL\|, worst of 20 seeds | 0.5 LSB | 0.257 | 0.310 | 0.221 | linearity |
| \|INL\| of the array alone, worst of 20 seeds | 0.8 LSB | 0.272 | 0.301 | 0.252 | array_linearity |
| full-scale current | 0.9 to 1.1 mA | 1.033 | 1.023 | 1.051 | linearity |
| glitch, \|0x7F to 0x80 step less held 0x80\| | 2 pV s | 0.097 | 0.091 | 0.018 | glitch |
| SFDR, 128-sample sine in bin 7 | 48 dBc min | 58.81 | 57.37 | 58.89 | sine |
| power of vdda and vddd | 3.5 mW (typical) | 1.91 | 1.64 | 2.23 | sine |
| ramp steps outside 0 to 2 LSB | 0 | 0 | 0 | 0 | ramp |
| \|model SFDR less transistor SFDR\|, bin-7 sine | 3 dB | 0.70 | 1.08 | 0.18 | sine |
| SFDR at 0.45 fs, model (stretch: 50 dBc) | 45 dBc min | 61.9 | 53.3 | 66.4 | sine |
| decoder testbench mismatches, unknown outputs after reset | 0, 0 | 0, 0 | | | decoder |
| decoder flow: route violations, worst setup and hold slack | 0, 0 ns, 0 ns | 0, 1.323 ns, 0.147 ns | | | flow |

Rows of the project's own, from the same run:

| row | limit | typ | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| largest gate distance from its rail, clock stopped high and then low for 20 us (fraction of vddd) | 0.1 | 0.015 | 0.014 | 0.015 | clock_stop |
| glitch at typ alone, the row that the planted driver fault is judged on | 2 pV s | 0.097 | | | glitch |
| full scale, metal-only less C-only extraction of the array | -1 to 1 % | 0.21 % | 0.26 % | | ground |
| largest unit source above the vss pin at code 255, metal-only | 6 mV | 3.35 | 3.31 | | ground |
| mid-scale step, metal-only less C-only | 0.05 LSB | -0.008 | -0.008 | | ground |
| the clock-stop row on the drawn driver alone (signoff/soaquad_driver.toml) | 0.1 | 0.015 | 0.014 | 0.015 | clock_stop |
| one unit's current on the drawn bias less iref / 2.5 (signoff/soaquad_bias.toml, open) | ±3 % | 1.25 % | 0.24 % | 3.10 % | bias_replica |
| worst \|R_p / R_n - 1\| of the drawn loads over 20 seeds (signoff/soaquad_load.toml) | 1.5 % | 1.31 % | 1.32 % | 1.31 % | load_match |
| clock-to-gate skew over the 12 cells of the drawn core (signoff/soaquad_core.toml, open) | 5 ps | 6.76 | 4.52 | 7.45 | core_skew |

The [datasheet](doc/datasheet.md) gives every row with its view and run, the crossings, the output noise and the main curves.

Other figures of the same run, which the specification does not bound:

| figure | typ | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| \|INL\| / \|DNL\| of the transient ramp, mismatch-free (LSB) | 0.026 / 0.024 | 0.240 / 0.228 | 0.017 / 0.017 | ramp |
| largest circuit spur, output less the ideal held codes (dBc) | -76.2 | -69.6 | -71.9 | sine |
| the same for the model on the same codes (dBc) | -74.0 | -66.4 | -77.2 | sine |
| model's handover skew between pair A and pair B (ps) | 9.4 | 2.3 | 1.1 | sine |
| 0x80 to 0x81 step less held 0x80 (pV s) | 0.150 | 0.168 | 0.137 | glitch |
| delay from the sampling edge to the output, area-equivalent (ns) | 5.93 | 6.32 | 5.73 | glitch |
| largest vbn drift over a record (mV) | 0.011 | 0.008 | 0.015 | ramp, sine, glitch |

Against the CI run on 7e0d7ea, where only the array was drawn, the array's own INL, the full scale and the ground rows are unchanged to the printed digit. The whole DAC's INL and DNL moved by up to 0.041 and 0.013 LSB: the extracted bias and loads change the netlist over which the mismatch seeds are drawn, so each seed falls differently, and the array alone, whose netlist did not change, keeps its figures. The drawn driver moved the transient figures. Its column layout lowers the glitch from 0.188, 0.160 and 0.285 pV s to 0.097, 0.091 and 0.018 pV s, and its wiring adds 37 % to the drivers' current, so power rose from 1.74 to 1.91 mW at typ. It hands over into pair A and pair B at different times (9.4 ps at typ in the model's fit), which puts the image at fs/2 - f into the model's 0.45 fs spectrum (61.9 and 53.3 dBc at typ and slow_cold, against 66.4 dBc before) and moved the agreement from 0.07 to 0.70 dB at typ and from 0.69 to 1.08 dB at slow_cold. At slow_cold the bin-7 SFDR fell from 58.81 to 57.37 dBc, its circuit spur rose from -77.1 to -69.6 dBc, and every odd code of the transient ramp settles about 0.2 LSB high, so cell 0's current reads high in the settling window; the steps all stay within 0 to 2 LSB, and the cause was not found in this round (Design failures, Slower handover of the column driver). A first drawn driver, with routed lines that coupled a pair's two gates unevenly onto its sensing, had put the glitch at 1.79 pV s at typ (Design failures, Glitch from the drawn driver's coupling).

The ideal 8-bit DAC gives 59.0 dBc through the same sine measurement (its held output has the sinc droop), so the bin-7 SFDR sits on the quantisation floor. The circuit spur, the largest bin of the output's spectrum less that of the ideal held codes fitted in gain and delay, shows what the circuit adds below that floor (the third harmonic at typ and fast_hot, bin 14 at slow_cold).

The block benches give these figures for the static driver as a schematic (doc/runs/driver.txt and doc/runs/clock_stop.txt on commit cda987f of the driver, doc/runs/handover.txt on commit 7e0d7ea). On the merged extraction of the drawn column driver the driver bench has run at typ only (doc/runs/driver_layout.txt, commit 2119041): clock to gate 287 to 291 ps rising and 705 to 723 ps falling, 0.52 pJ a clock, setup -50 ps and hold 200 ps around the falling edge, and a 51 ps overlap of a pair's gates in a reset during operation. The handover bench has not run with the drawn driver. The flow's SDC still bounds ctl's hold at 50 ps after the falling edge, which the drawn driver's 200 ps exceeds; the decoder changes ctl only after the next rising edge, 5 ns later, so the circuit keeps the hold, and the constraint stands open in signoff/pending (driver_hold_sdc). The rise skew at slow_cold is over its budget and stands in signoff/pending (gate_skew). The driver bench drives four MSB switch loads. The handover bench switches cells 0, 4 and 11 with their drivers on the extracted array, and a unit and a cascode beside the array give the Vdsat that each margin is taken from. The clock-stop bench holds clk high for 20 us and then low for 20 us, each time with the next code different, and takes the largest distance of any gate from its rail until the falling edge applies the code.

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
| vdda, vddd, vss | supply | analog (bias, array, loads), driver and common ground, 1.2 V nominal, from decoupled rails, since the core holds no decoupling |

The clock may run at any rate up to 100 MHz, and the host may stop it high or low for as long as it likes: every node of the drivers is held by a static path or a keeper, so the gates keep the last code and the next one is applied by the first falling edge after the clock restarts. The clock_stop row shows this at every corner in the CI run on 7e0d7ea, and `make clock-stop` records cell 11 on the array through the same stops (the output within 0.09 mV of its level), the driver at 1 MS/s and 10 kS/s, and the hot crossings (doc/runs/clock_stop.txt).

A host may launch data on the same rising edge that samples it, as long as data changes no sooner than 0.1 ns after that edge at the port. The output follows the sampled code half a period later plus the driver delay (about 5.7 ns in all at typ), since the drivers retime every gate on the falling edge. The code current flows in out_p, so v(out_n) - v(out_p) rises with the code by 2.0 mV per LSB.

## Files

| folder | contents |
|---|---|
| cells/ | the analog blocks, one subcircuit a file: soaquad_bias, soaquad_array, soaquad_driver, soaquad_load, and the core soaquad_core, which only wires the four together and is its LVS schematic |
| layout/ | the klayout.db scripts of the array, the driver, the bias, the loads and the core, the merge of an extracted netlist, the array's metal-only extraction with its configuration, and the generator of the core's wire loads (core_wires.py) |
| rtl/ | soaquad_decoder.sv, its self-checking testbench (Verilator), its reset test (Icarus) and the script that runs both |
| model/ | soaquad_model.sv, the behavioural model, its testbench behind the decoder, and the configuration of make model-check |
| flow/ | the decoder's stock OpenROAD flow: configuration, SDC, track and routing settings, the timing script and the reader of its figures |
| benches/ | ngspice decks: linearity and array_linearity (one DC sweep, array_sweep.inc), ramp, the transistor sine (sine_run.inc), glitch, handover, driver, clock_stop (one driver's harness in driver_load.inc), cell_stop, driver_rate, noise, bias_replica and load_match (the bias and the loads alone), core_skew; the wire loads of the drawn core (core_wires.inc, which whole_dac.inc includes); the model's block simulations (model_levels.inc, model_steps.inc); the decoder's d_cosim fragment and wrapper; stimulus/ holds the data sources that measure/stimulus.py writes |
| measure/ | post steps in Python (numpy and scipy): endpoint INL and DNL, coherent-FFT SFDR, glitch area, stimulus; the sine bench with the model (model.py), the ground bench (ground.py) and the datasheet's pictures (plots.py, matplotlib) |
| tests/ | pytest cases of the measurements; tests/cases holds the small bad input files; tests/faults holds the planted faults |
| signoff/ | the locked limits, the configurations (the whole DAC, kind models; the drawn array, driver, bias, loads and core, kind analog) and the list of open items |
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
| make layout | the GDS (build/gds) and pictures of the array, the driver, the bias and the loads, their extractions (the array's, the driver's and the bias's merged), the array's metal-only extraction for the ground bench, and the core's GDS, LEF (build/lef), picture and merged extraction from the four leaves' GDS |
| make core-wires | benches/core_wires.inc from the core's extraction less the leaves' own |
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

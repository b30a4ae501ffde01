# soaquad datasheet

soaquad is an 8-bit, 100 MS/s current-steering DAC on IHP SG13G2, built from sg13_lv devices on one 1.2 V supply. It is meant for the waveform generator of a microcontroller and needs no trim. Every cell uses quad switching: a cell has two differential switch pairs and hands its current from one pair to the other on every clock edge, whatever the data. The switching glitch is then the same in every period, so it appears as an offset and as tones at the clock and its harmonics rather than as distortion in band.

The DAC contains a cascode NMOS bias fed by a 10 uA reference, a cascoded array of 4 uA unit sources (5 binary cells of 1 to 16 units and 7 thermometer cells of 32 units, 1.02 mA full scale), 12 quad switch cells, 12 latched drivers with make-before-break outputs, two 250 ohm rppd loads and a registered SystemVerilog decoder.

```
data[7:0] ─►┌──────────────┐ ctl[47:0] ┌──────────────────┐ gate[47:0] ┌─────────────────────────────┐ out_p ─► next stage
rst_n ──┬──►│ decoder (SV) │──────────►│ 12 drivers       │───────────►│ array                       │ out_n ─► (0.5 pF each)
clk ──┬─┼──►│ rising edge  │           │ falling-edge reg │            │ 255 LSB sources, 12 cascodes│   │
      │ │   └──────────────┘           │ make-before-break│            │ 12 quad switches, dummies   │  load: 2 x 250 Ω rppd
      │ └─────────────────────────────►│ reset preset     │            └──────────▲──────────────────┘   to vdda
      └───────────────────────────────►└──────────────────┘                       │
iref (10 µA from the bench) ─► bias (cascode NMOS mirror) ── vbn, vbc ─────────────┘
```

The decoder samples data on the rising edge of clk. The drivers retime every gate on the falling edge, so the output takes the new code half a period after the sampling edge plus the driver delay, about 5.7 ns in all at typ. The code current flows in out_p, so v(out_n) - v(out_p) rises with the code by 2.0 mV per LSB, from about -255 mV at code 0 to +255 mV at code 255.

## Pins

| pin | direction | description |
|---|---|---|
| data[7:0] | input | binary code, sampled on the rising edge of clk (setup 3.0 ns, hold 0.1 ns) |
| clk | input | conversion clock, CMOS levels, up to 100 MHz; it may stop high or low |
| rst_n | input | asynchronous reset, active low, to the decoder and the drivers |
| iref | input | 10 uA reference current, sunk to vss (the vbn bus) |
| out_p, out_n | output | current outputs with internal 250 ohm loads to vdda |
| vdda, vddd, vss | supply | analog (bias, array, loads), driver and common ground, 1.2 V nominal |

A host may launch data on the same rising edge that samples it, as long as data changes no sooner than 0.1 ns after that edge at the pin. Each output should see a next stage of about 0.5 pF, the load that every testbench places there.

## Operating conditions

Every figure below is taken at three corners, the extremes of the ranges in the specification. Resistors and capacitors follow the PDK's worst-case (wcs) or best-case (bcs) sections.

| corner | MOS | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| typ | tt | 1.2 V | 27 C | typical |
| slow_cold | ss | 1.08 V | -40 C | wcs |
| fast_hot | ff | 1.32 V | 85 C | bcs |

The supply range is 1.08 to 1.32 V and the temperature range -40 to 85 C. The reference current is 10 uA. Every figure is taken with ideal supplies at the core's pins. The core holds no supply decoupling of its own, so vdda, vddd and vss must come from decoupled rails, because supply and ground bounce adds to the glitch area. The ten crossings of these ranges that the three corners leave out were run once outside CI (see Crossings below).

The clock may run at any rate up to 100 MHz, and it may stop high or low for as long as the host likes. Every node of the drivers is held by a static path or a keeper, so the switch gates keep the last code through a stop, and the first falling edge after the clock restarts applies the next one. The clock_stop row of the CI run on 4895bd6 holds the drawn driver's clock high for 20 us and then low for 20 us, with the next code different each time, and finds every gate within 0.015 of vddd of its rail at every corner (the row allows 0.1). Outside CI, and with the driver still a schematic, `make clock-stop` ran cell 11 with its driver on the array through the same stops (the differential output within 0.09 mV of its level at every corner), the driver at 1 MS/s and 10 kS/s, and the clock-stop bench at the five hot crossings, with every gate within 0.026 of vddd of its rail (doc/runs/clock_stop.txt).

## Electrical characteristics

The figures come from the CI run of `bash .ci/run` on a clean clone of commit 4895bd6, the first with every analog block drawn, which ran `signoff run` on signoff/soaquad.toml and the configurations of the array, driver, bias, loads and core. What that run printed is kept in doc/runs/ci.txt. Every row of signoff/soaquad.toml passed; its faults check failed on one planted fault whose build collided with another's on the PCell library's temporary file, which commit 06a0549 fixes. Model figures come from the behavioural model, whose parameters the sine bench of that same run took from block simulations at each corner. "Extracted" means the whole circuit of the bench with the merged extractions of the drawn array, driver and bias, Magic's netlist of the drawn loads, and, in the whole-DAC benches, the wire loads read from the drawn core's extraction. Linearity rows are the worst of 20 mismatch seeds at each corner, taken over both switch pairs. Transient rows are mismatch-free.

| row | figure | specification's limit | typ | slow_cold | fast_hot | view | bench, run |
|---|---|---|---|---|---|---|---|
| inl | \|INL\|, endpoint fit, worst of 20 seeds (LSB) | at most 0.8 | 0.284 | 0.342 | 0.247 | extracted | linearity, CI 4895bd6 |
| dnl | \|DNL\|, endpoint fit, worst of 20 seeds (LSB) | at most 0.5 | 0.257 | 0.310 | 0.221 | extracted | linearity, CI 4895bd6 |
| array_inl | \|INL\| of the array alone, worst of 20 seeds (LSB) | at most 0.8 | 0.272 | 0.301 | 0.252 | extracted | array_linearity, CI 4895bd6 |
| full_scale | code 255 less code 0, mismatch-free (mA) | 0.9 to 1.1 | 1.033 | 1.023 | 1.051 | extracted | linearity, CI 4895bd6 |
| glitch | \|0x7F to 0x80 step less held 0x80\| (pV s) | at most 2 | 0.097 | 0.091 | 0.018 | extracted | glitch, CI 4895bd6 |
| sfdr | 128-sample sine in bin 7 (dBc) | at least 48 | 58.81 | 57.37 | 58.89 | extracted | sine, CI 4895bd6 |
| power | vdda and vddd during the bin-7 sine (mW) | at most 3.5, at typ | 1.91 | 1.64 (not bound) | 2.23 (not bound) | extracted | sine, CI 4895bd6 |
| function_typ | ramp steps outside 0 to 2 LSB | 0, at typ | 0 | typ only | typ only | extracted | ramp, CI 4895bd6 |
| function | ramp steps outside 0 to 2 LSB | 0 | 0 | 0 | 0 | extracted | ramp, CI 4895bd6 |
| model_agreement | \|model SFDR less transistor SFDR\| on the bin-7 sine (dB) | at most 3 | 0.70 | 1.08 | 0.18 | model and extracted | sine, CI 4895bd6 |
| sfdr_045fs | 16384-sample sine in bin 7373, 0.45 fs (dBc) | at least 45 | 61.9 | 53.3 | 66.4 | model | sine, CI 4895bd6 |
| sfdr_045fs_stretch | the same, stretch row that gates nothing (dBc) | at least 50 | 61.9 | 53.3 | 66.4 | model | sine, CI 4895bd6 |
| decoder_bench | mismatches against the reference model | 0 | 0 | typ only | typ only | RTL | decoder, CI 4895bd6 |
| decoder_reset | outputs unknown after reset, Icarus | 0 | 0 | typ only | typ only | RTL | decoder, CI 4895bd6 |
| decoder_routed | detailed-route violations | 0 | 0 | typ only | typ only | routed decoder | flow, CI 4895bd6 |
| decoder_setup | worst setup slack, 5 % derate (ns) | at least 0 | 1.323 | typ only | typ only | routed decoder | flow, CI 4895bd6 |
| decoder_hold | worst hold slack, 5 % derate (ns) | at least 0 | 0.147 | typ only | typ only | routed decoder | flow, CI 4895bd6 |

The decoder rows run once. The flow times its own slow and fast corners, and the typ column holds the worse of the two: setup is worst on data at the slow corner, and hold on data at the fast corner.

The project adds rows of its own, which the specification does not state, in the same run:

| row | figure | limit | typ | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|---|
| clock_stop | largest distance of a gate from its rail, clock stopped high and then low for 20 us (fraction of vddd) | at most 0.1 | 0.015 | 0.014 | 0.015 | clock_stop |
| glitch_typ | the glitch row at typ alone, on which the planted driver fault is judged (pV s) | at most 2 | 0.097 | not run | not run | glitch |
| ground_full_scale | full scale on the metal-only extraction of the array less that on the C-only one (%) | -1 to 1 | 0.21 | 0.26 | not run | ground |
| ground_source_rise | largest unit source above the vss pin at code 255, metal-only extraction (mV) | at most 6 | 3.35 | 3.31 | not run | ground |
| ground_midscale_dnl | step from code 127 to 128, metal-only less C-only (LSB) | -0.05 to 0.05 | -0.008 | -0.008 | not run | ground |
| driver_clock_stop | the clock-stop row on the drawn driver alone (signoff/soaquad_driver.toml) | at most 0.1 | 0.015 | 0.014 | 0.015 | clock_stop |
| unit_current | one unit's current on the drawn bias less iref / 2.5 (%) (signoff/soaquad_bias.toml, open) | -3 to 3 | 1.25 | 0.24 | 3.10 | bias_replica |
| load_match | worst \|R_p / R_n - 1\| of the drawn loads over 20 seeds (%) (signoff/soaquad_load.toml) | at most 1.5 | 1.31 | 1.32 | 1.31 | load_match |
| core_skew | clock-to-gate skew over the 12 cells of the drawn core's extraction (ps) (signoff/soaquad_core.toml, open) | at most 5 | 6.76 | 4.52 | 7.45 | core_skew |

The ground rows run at typ and slow_cold: the metal has one resistance at every corner, and slow_cold gives the units the highest gm/I, so a given rise moves their current most. They stand in for signoff's extractions, which tie every substrate tap to one ideal node and so cannot show the drop on the array's vss metal (signoff/pending, array_ground). Over all 256 codes at typ, the metal-only extraction moves INL by 0.032 LSB, DNL by 0.025 LSB and full scale by 0.21 % against the C-only one (`make ground`, doc/runs/ground.txt). Before the reference took its ground from the sense line, the same sweep gave a full scale 23.0 % low.

The same CI run gives these figures, which the specification does not bound:

| figure | typ | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| \|INL\| / \|DNL\| of the transient ramp, mismatch-free (LSB) | 0.026 / 0.024 | 0.240 / 0.228 | 0.017 / 0.017 | ramp |
| largest circuit spur, output less the ideal held codes (dBc) | -76.2 | -69.6 | -71.9 | sine |
| 0x80 to 0x81 step less held 0x80 (pV s) | 0.150 | 0.168 | 0.137 | glitch |
| delay from the sampling edge to the output, area-equivalent (ns) | 5.93 | 6.32 | 5.73 | glitch |
| model's SFDR on the bin-7 sine, against the transistors' (dBc) | 58.11 / 58.81 | 56.29 / 57.37 | 58.71 / 58.89 | sine |
| largest circuit spur on the bin-7 sine, model against transistors (dBc) | -74.0 / -76.2 | -66.4 / -69.6 | -77.2 / -71.9 | sine |
| model's handover skew between pair A and pair B (ps) | 9.4 | 2.3 | 1.1 | sine |

The changes against the run on 7e0d7ea, where only the array was drawn, and their causes are given in the README (Results) and in Design failures (Glitch from the drawn driver's coupling, Slower handover of the column driver). In short, the drawn column driver lowers the glitch, adds 37 % to the drivers' current, hands over into the two pairs 9.4 ps apart at typ, which puts the image at fs/2 - f into the model's 0.45 fs spectrum, and at slow_cold raises the bin-7 circuit spur and reads cell 0 about 0.2 LSB high in the transient ramp's settling window.

An ideal 8-bit DAC gives 59.0 dBc through the same sine measurement, because its held output has the sinc droop, so the bin-7 SFDR sits on the quantisation floor. The circuit spur shows what the circuit adds below that floor. Both the transistors' and the model's samples are the mean of v_diff over each 1/32 of a period. The model agrees with the transistors on the SFDR within 1.08 dB at every corner, worst at slow_cold. At typ and fast_hot the largest circuit spur of both is the third harmonic (bin 21); at slow_cold the transistors' is bin 14 and the model's bin 21. The model fits a handover skew between pair A and pair B of 9.4 ps at typ, and its 0.45 fs spectrum then shows the image at fs/2 - f (bin 819) at 61.9 dBc below the carrier, 53.3 dBc at slow_cold; at fast_hot the quantisation floor of 66.4 dBc is the largest spur (doc/runs/ci.txt).

## Crossings

The ten crossings were run once with `make crossed`, with the benches of commit abe6208 from the working tree just before that commit, on the extracted array (doc/runs/crossed.txt). That was the driver before the static one and the reference grounded at the vss pin; with the static driver only the clock-stop bench has run at the hot crossings (Operating conditions). They are ss at 1.32 V and -40 C, ss at 1.08 V and 85 C, ff at 1.08 V at -40 C and at 85 C, sf and fs at 1.08 V at -40 C and at 85 C, ss at -40 C with the passives bcs, and ff at 85 C with the passives wcs. Every row that these benches give is met at every crossing.

| figure | worst over the crossings | where |
|---|---|---|
| \|INL\|, worst of 20 seeds | 0.301 LSB | ss, 1.32 V, -40 C |
| \|DNL\|, worst of 20 seeds | 0.299 LSB | ff, 1.08 V, -40 C |
| full-scale current, mismatch-free | 1.023 to 1.064 mA | |
| glitch, \|0x7F to 0x80 step less held 0x80\| | 0.351 pV s | ff, 1.32 V, 85 C, passives wcs |
| cascode margin through a handover | 75.7 mV | ss, 1.08 V, 85 C |
| source margin through a handover | 71.3 mV | ff, 1.08 V, 85 C |

The clock-to-gate rise skew between cells is 6.4 and 6.2 ps at the two ss crossings at 1.08 V, over its 5 ps design budget as it is at slow_cold, and it stands as an open item.

## Output noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the output noise is an estimate from a small-signal .noise analysis at a static code. The testbench (benches/noise.sp) holds code 128 through pair A, with each gate at its rail behind 500 ohm as in the DC sweeps, the array extracted, and the bias and loads as schematics. The reference current is an ideal source, so its own noise is not included. The figures below are v(out_n) - v(out_p), integrated over the first Nyquist zone (1 kHz to 50 MHz), from `signoff sim` of the noise bench at the three corners (the configuration signoff/soaquad.toml with the noise bench added), on the working tree that became commit e8b1318, whose noise bench is the committed one.

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| output noise, 1 kHz to 50 MHz (uV rms) | 29.5 | 29.4 | 28.9 |
| density at 1 MHz (nV/√Hz) | 4.46 | 4.47 | 4.36 |
| density at 10 MHz (nV/√Hz) | 4.39 | 4.38 | 4.30 |
| noise of the two loads, 1 kHz to 50 MHz (uV rms) | 19.3 | 17.7 | 20.1 |
| share of the loads in the noise power | 43 % | 36 % | 48 % |
| thermal density of the loads at 1 MHz (nV/√Hz) | 2.876 | 2.643 | 3.001 |
| 4kTR of the loads' own resistance (nV/√Hz) | 2.876 | 2.644 | 3.001 |
| 4kTR of 2 x 250 ohm (nV/√Hz) | 2.879 | 2.537 | 3.145 |

The rppd loads make noise in .noise. Their thermal density matches 4kTR of their own resistance (499, 543 and 455 ohm for the pair) to 0.1 %, and the bench fails if the two differ by more than 25 %. The loads also carry the rppd model's 1/f noise. Most of the remainder comes from the unit current sources. At mid-scale the bias noise, which every unit shares, splits almost evenly between out_p and out_n and cancels in the differential output. At code 0 or 255 it reaches one output alone. A run by hand of the deck that signoff wrote for the typ run, with every cell off (code 0) or every cell on (code 255), gave 48.3 uV rms from 1 kHz to 50 MHz and 19.5 nV/√Hz at 1 MHz at both codes, 16 % of the power from the loads, so mid-scale is the quiet end of the code range. The estimate also leaves out the switching itself, clock jitter and the glitch. For scale, the quantisation noise of a 2.0 mV LSB is 0.58 mV rms, about 26 dB above the estimate.

## Layout

![The drawn core: the array in the middle, the bias over it, the 12 drivers in a row under the switch row with the clk and rst_n trees below them, and the loads on the output rails at the right](soaquad_core.png)

The core, soaquad_core, is 356.84 by 323.82 um (0.1156 mm²) and is drawn by layout/soaquad_core.py from the four leaf layouts: the array in the middle, the bias over it, the 12 drivers in one row under the switch row, each centred under its cell, and the loads at the right on the output rails. Every gate line has 4.955 um of metal, and clk and rst_n reach every driver through a tree whose paths are 186.73 um long, equal to within 5 nm. `make layout` writes the GDS to build/gds/soaquad_core.gds and the abstract to build/lef/soaquad_core.lef (LEF 5.8, CLASS BLOCK, every port a pin on its own metal, and an obstruction over the whole outline on Metal1 to Metal5 and TopMetal1), which signoff's lef check reads against the layout. Neither is committed. The LVS schematic is cells/soaquad.spice, which holds only the leaf instances and their wiring.

| pin | edge | metal | place |
|---|---|---|---|
| ctl0 to ctl47 | bottom | Metal2 | under their drivers in cell order, 4k+3 to 4k from the left in cell k |
| clk, rst_n | bottom | Metal4 | at the roots of their trees |
| vddd, vss | left | Metal4 | at the ends of the straps over the drivers' rails |
| out_p, out_n | right | Metal4 | at the ends of the output rails |
| iref | top | Metal4 | the vbn line beside the bias |
| vdda | top | Metal5 | the end of the supply trunk right of the bias |

The bias's two MIM capacitors take TopMetal1 over the bias, and the vdda trunk and other wiring take Metal5, so only TopMetal2 is free over the core.

## Curves

The curves below were made before the driver, bias and loads were drawn, from the CI run on 7e0d7ea with those blocks as schematics, and were not remade with the drawn core in this round.

![INL and DNL against code for the 20 mismatch seeds at typ](datasheet_linearity.png)

INL and DNL of the 20 mismatch seeds through pair A, and of the mismatch-free sweep, at typ on the extracted array, from the DC sweeps of the CI run on 7e0d7ea (`signoff run signoff/soaquad.toml`). Pair B lies within 0.005 LSB of pair A at every code, and the worst figures printed on the picture cover both pairs.

![The 0x7F to 0x80 carry against the held 0x80 at typ](datasheet_glitch.png)

v(out_n) - v(out_p) over the carry window (0x7F to 0x80) and over the held 0x80 window, each from its own sampling edge and less its own settled 0x80 level, with the ideal step at the area-equivalent delay of the full-scale step. From the glitch bench of the CI run on 7e0d7ea at typ, 0.188 pV s.

![The bin-7 sine of the transistors with the model's over it, typ](datasheet_model_bin7.png)

The bin-7 spectrum of the transistors, with the model's on the same codes over it, at typ on the extracted array, from the sine bench of the CI run on 7e0d7ea.

![The model's 16384-sample sine in bin 7373, typ](datasheet_model_045fs.png)

The model's 16384-sample spectrum in bin 7373 (0.45 fs) at typ, from the same run. The largest spur, -66.4 dBc in bin 977, is the quantisation's own, which an ideal 8-bit DAC gives too. The image at fs/2 - f (bin 819), where a difference between the handovers into pair A and into pair B would put a spur (Design review, case R11), stays below it.

![The drawn array](soaquad_array.png)

The drawn array, 315 by 166 um, as written by `make layout`: the 16 by 16 unit matrix in its ring of dummies, the segment buses below it, and the row of cascodes and quad switches facing the drivers.

## Making this document

`make datasheet` runs the linearity, glitch and sine benches at typ and then measure/plots.py, which writes the pictures above into doc/. Each picture carries a line that names the run that made it with the commit of its tree, and the commit of the plot script. `make noise` runs the noise bench at the three corners.

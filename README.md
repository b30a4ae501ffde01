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

## Results

Every figure comes from the schematic with estimated wire loads (the array is not drawn yet), from the CI run of `signoff run signoff/soaquad.toml` on a clean clone, with the bench and corner named. The bench-only figures of the driver and the handover come from `make driver` and `make handover`. Corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs) and fast_hot (ff, 1.32 V, 85 C, bcs). Linearity figures are the worst of 20 mismatch seeds at each corner. Transient benches are mismatch-free. What each run printed is kept in doc/runs: ci.txt for the CI run, and one file a bench for the earlier `signoff sim` runs made before the operating-point options went in, which agree with it to within 0.05 dB and 0.001 pV s on every row.

| row | limit | typ | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| \|INL\|, worst of 20 seeds | 0.8 LSB | 0.144 | 0.168 | 0.131 | linearity |
| \|DNL\|, worst of 20 seeds | 0.5 LSB | 0.173 | 0.203 | 0.155 | linearity |
| full-scale current | 0.9 to 1.1 mA | 1.022 | 1.020 | 1.027 | linearity |
| glitch, \|0x7F to 0x80 step less held 0x80\| | 2 pV s | 0.142 | 0.043 | 0.335 | glitch |
| SFDR, 128-sample sine in bin 7 | 48 dBc min | 58.97 | 59.00 | 59.01 | sine |
| power of vdda and vddd | 3.5 mW (typical) | 1.60 | 1.39 | 1.84 | sine |
| ramp steps outside 0 to 2 LSB | 0 | 0 | 0 | 0 | ramp |
| SFDR at 0.45 fs, and the model's agreement | 45 dBc, 3 dB | not built | not built | not built | model |

Other figures of the same runs, which the specification does not bound:

| figure | typ | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| \|INL\| / \|DNL\| of the transient ramp, mismatch-free (LSB) | 0.010 / 0.002 | 0.006 / 0.002 | 0.014 / 0.002 | ramp |
| 0x80 to 0x81 step less held 0x80 (pV s) | 0.093 | 0.064 | 0.098 | glitch |
| delay from the sampling edge to the output, area-equivalent (ns) | 5.62 | 5.81 | 5.51 | glitch |
| largest vbn drift over a record (mV, plan: under 0.5) | 0.012 | 0.004 | 0.026 | ramp, sine, glitch |
| lowest common node through a handover (V, plan: 0.40 or more) | | 0.417 | | handover |
| clock to gate, rise / fall (ps) | | 399-404 / 631-655 | 182-184 / 288-292 | driver |
| driver setup / hold around the falling edge (ps) | | 200 / 0 | 100 / 0 | driver |

The ideal 8-bit DAC gives 59.0 dBc through the same sine measurement (its held output has the sinc droop), so the transistor circuit adds no visible spur at bin 7.

## Ports

| port | direction | description |
|---|---|---|
| data[7:0] | input | binary code, sampled on the rising edge of clk (setup 3.0 ns, hold 0.1 ns) |
| clk | input | 100 MHz conversion clock, CMOS levels |
| rst_n | input | asynchronous reset, active low, to the decoder and the drivers |
| iref | input | 10 uA reference current, sunk to vss; it is the vbn bus |
| out_p, out_n | output | current outputs with internal 250 ohm loads to vdda |
| vdda, vddd, vss | supply | analog (bias, array, loads), driver and common ground, 1.2 V nominal |

A host may launch data on the same rising edge that samples it, as long as data changes no sooner than 0.1 ns after that edge at the port. The output follows the sampled code half a period later plus the driver delay (about 5.6 ns in all at typ), since the drivers retime every gate on the falling edge. The code current flows in out_p, so v(out_n) - v(out_p) rises with the code by 2.0 mV per LSB.

## Files

| folder | contents |
|---|---|
| cells/ | the analog blocks, one subcircuit a file: soaquad_bias, soaquad_array, soaquad_driver, soaquad_load, and the top soaquad |
| rtl/ | soaquad_decoder.sv |
| benches/ | ngspice decks: linearity, ramp, sine, glitch, handover, driver; the decoder's d_cosim fragment and wrapper; stimulus/ holds the data sources that measure/stimulus.py writes |
| measure/ | post steps in Python (numpy and scipy): endpoint INL and DNL, coherent-FFT SFDR, glitch area, stimulus |
| tests/ | pytest cases of the measurements; tests/cases holds the small bad input files |
| signoff/ | the locked limits, the configuration and the list of open items |
| doc/ | design review, design failures and run time; doc/runs keeps what the recorded runs printed |

## Set-up and use

The machine needs ngspice 45 with the Icarus shim, Icarus Verilog, the IHP SG13G2 kit under $PDK_ROOT and the `signoff` command. Two commands set up the rest:

```
python3 -m pip install numpy scipy pytest
make build
```

| target | what it runs |
|---|---|
| make typ | ramp and sine at typical, then the DC sweep at typical: INL, DNL, full-scale current and SFDR |
| make corners | ramp and sine at the three corners, and the DC sweep with 20 mismatch seeds at each |
| make glitch | the glitch bench at the three corners |
| make handover | one MSB cell and its driver at slow_cold, lowest common-node voltage through a handover |
| make driver | one driver at slow_cold and fast_hot: delays, edges, crossing level, setup and hold |
| make cosim | the decoder in d_cosim alone: every ctl level against the quad code, clock to ctl delay |
| make test | pytest, then `signoff run` on each configuration in signoff/ |

`signoff` is a tool that this project needs; it is installed on the machine and is not part of the project. It runs the benches at every corner and holds each figure to the specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every unmet row and every part of the specification not built yet. CI runs `bash .ci/run`, which installs what the project uses and calls `make test`.

## Not built yet

The behavioural model, the decoder's self-checking bench, reset test and flow, the drawn array with its extracted runs, the four planted faults and the datasheet are listed in signoff/pending with their reasons. Two rules already bind the parts to come. The model will take each cell's glitch area for both directions of a flip and for both handovers (A to B and B to A), measured against one common delay, and select them by the pair phase, because a skew between the two handovers makes a spur near fs/2 - f that the bin-7 sine cannot show. The decoder's SDC will give data a maximum input delay of 7.0 ns and a minimum of 0.1 ns, matching the port timing above, so that the setup and hold rows cover data as well as ctl.

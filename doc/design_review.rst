Design review
=============

The plan of soaquad was reviewed before any circuit was drawn, by reviewers who
had only the specification and the plan. Each finding below came with a failing
case that was worked by hand or from the kit's model files, and the plan was
fixed before design began. No limit of the specification was eased. The right
column names the test or run that now covers each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With identical switches in every cell, a cell whose bit flips puts its
       gate charge on opposite outputs (2 R Cgd V, about 4 to 5.4 pV s a
       cell). At 0x7F to 0x80 six cells flip, 16 to 22 pV s against the
       2 pV s limit.
     - blocking
     - Switch widths follow cell weight at one current density (0.625 um per
       unit). Gate-only dummies top every gate up to 20 um, so the 12 drivers
       see one load.
     - glitch bench at every corner, with the 0x80 to 0x81 step printed too
   * - R2
     - The decoder's cosimulated outputs start at zero, so the operating point
       has no switch on and vbn starts far from its value, then settles with a
       0.5 us time constant while the benches warm up for 80 to 160 ns.
     - blocking
     - rst_n presets every driver register to the reset code (bn high)
       asynchronously, and every bench holds rst_n low from t = 0 through the
       operating point.
     - vbn_drift_mv printed by the ramp, sine and glitch benches at every
       corner; the decoder's reset test in Icarus (decoder bench,
       decoder.unknown_outputs)
   * - R3
     - The CPU time of the whole-DAC transients was budgeted from half the
       devices and 40 % of the time points, 2.5 to 3.5 times too low.
     - serious
     - Budget rewritten from a timed run, linearity is one DC sweep, no long
       warm-up, bridges with a series resistor instead of standard cells.
     - the timed runs in Run time, sections Sixteen sine periods and Whole CI
   * - R4
     - A raised crossing at 75 % of vddd lets the common node of a switching
       cell fall to about 0.2 V at slow_cold, so cascode and source enter
       triode on every clock.
     - serious
     - Make-before-break drivers: the old gate falls only once the new gate is
       high.
     - handover bench at slow_cold (make handover), recorded run
   * - R5
     - A single latch transparent while clk is low closes on the edge that
       launches the decoder's outputs, a hold race that bridges with a 2.5 ns
       delay hide.
     - serious
     - Master-slave registers in the drivers load on the falling edge, giving
       half a period of setup and hold; bridge and cosimulation delays are set.
     - driver bench (benches/driver.sp) setup and hold at slow_cold and
       fast_hot; the flow bench's decoder_setup and decoder_hold rows, whose
       SDC bounds ctl against the falling edge with the driver bench's worst
       setup (100 ps) and hold (50 ps): 1.323 ns and 0.147 ns in the CI run
       on 06e60bc, with ctl's own paths about 4 ns and 5.3 ns clear
   * - R6
     - A glitch window that starts at the falling edge misses a cell that
       switches a period early or late, and the glitch run had no full-scale
       step to place the ideal step.
     - serious
     - The window runs from the sampling rising edge to the next handover; a
       0x00 to 0xFF step an even number of periods earlier gives the
       area-equivalent delay.
     - pytest: RC step of known delay, record without the full-scale step
       (must fail); the planted fault msb_rising_edge (cell 8's driver on the
       rising edge) must fail the glitch row
   * - R7
     - A dead DAC passes: a flat ramp has no step outside 0 to 2 LSB, a flat
       glitch record has no area difference.
     - serious
     - The scripts fail with no figure on a span outside 0.7 to 1.3 of
       nominal, fewer than 256 settled codes, any NaN, or a major-carry step
       that is not 1 LSB within 50 %.
     - pytest: flat ramp, ramp stuck at the reset code, ramp with a NaN, flat
       glitch record
   * - R8
     - Full scale read as load voltage over a nominal 250 ohm: rppd is about
       9 % high at slow_cold, so a perfect DAC fails and a real error hides at
       fast_hot.
     - serious
     - Full scale is measured as current, through ammeters in series with the
       loads in the DC bench.
     - linearity.full_scale_ma at every corner
   * - R9
     - The kit's w is the total width and ng only splits it, so a 5 against 2
       finger mirror written by ng alone is 1 to 1 and gives 2.55 mA.
     - minor
     - w_ref = 5 w_f with ng = 5 and w_unit = 2 w_f with ng = 2.
     - full_scale at every corner (1.02 mA at typical); the planted fault
       reference_fingers (4 fingers) must fail it
   * - R10
     - The quantisation floor at 0.45 fs is 66.4 dBc once the sinc droop of
       the fundamental is counted, so 10 ps of skew misses the stretch row.
     - minor
     - Skew held under 5 ps; the model carries each cell's glitch area for
       each direction of a flip.
     - sine bench at every corner: sfdr_045fs and its stretch row from the
       model, with each cell's areas for every flip and handover: 66.4 dBc
       at typ, slow_cold and fast_hot in the CI run on 7e0d7ea (63.2, 59.6
       and 66.4 dBc with the first driver in the CI run on 06e60bc)

Second review
-------------

A second reading of the plan and the specification gave two more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - If every A-to-B handover is 50 ps later than every B-to-A handover, the
       output edges alternate by 25 ps and make a spur at fs/2 - f, about
       -43 dBc at 0.45 fs. The bin-7 sine and the glitch row do not see it,
       and a model with one area per cell and flip direction cannot make it.
     - serious
     - The model takes each cell's glitch area for both flip directions and
       both handovers (A to B, B to A), measured against one common delay, and
       selects them by the pair phase.
     - sine bench: the model selects each cell's areas by the pair that
       takes over, and pytest (tests/test_model.py) plants a late handover
       into pair B on the MSB cells and finds it again in the fitted areas.
       In the CI run on 06e60bc the largest spur of the model's 0.45 fs sine
       at typ was the fs/2 - f image (bin 819), at -63.2 dBc; with the
       static driver, in the CI run on 7e0d7ea, it stays under the
       quantisation spur of -66.4 dBc
   * - R12
     - Data timing at the ports is not stated. A host that launches data on
       the rising edge that samples it can break hold inside the decoder,
       while the benches change data on the falling edge and the SDC bounds
       only ctl.
     - serious
     - State the setup and hold times of data at the ports, allowing a launch
       on the rising edge, and set matching minimum and maximum input delays
       in the SDC, so that both slack rows cover data.
     - flow bench: the SDC gives data and rst_n input delays of 7.0 ns
       (maximum) and 0.1 ns (minimum), and decoder_setup and decoder_hold
       cover them; in the CI run on 06e60bc the worst setup (1.323 ns, slow)
       and hold (0.147 ns, fast) paths both start at data

Third review
------------

A review of the landed netlists and of the revised plan gave eight more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - At slow_cold the LSB cell's common node sat at 0.407 V against
       0.447 V for an MSB cell, because its 0.63 um switch has a higher
       threshold, so its cascode was 37 mV above Vdsat before any handover
       dip. The handover bench switched cell 11 alone.
     - serious
     - Every switch is twice as wide (1.25 um a unit), which keeps the widths
       in proportion to the cell weights and the major carry balanced.
       Widening only the small switches would cost about 0.25 pV s a
       micrometre at the major carry, and lowering vbc would take the margin
       from the unit sources. The units became 8/4 um for a lower Vdsat when
       hot (Design failures, Unit sources out of saturation when hot).
     - handover bench on cells 0, 4 and 11 with cascode and source margins
       (make handover): at slow_cold on the extracted array the smallest
       margins are 70 mV (cascode, cell 0) and 137 mV (source), and at the
       crossings 75.7 mV (cascode, ss, 1.08 V, 85 C) and 71.3 mV (source,
       ff, 1.08 V, 85 C) (doc/runs/crossed.txt)
   * - R14
     - A common-centroid segment spread over the matrix would give a common
       node of 300 to 500 um of Metal2, 50 to 85 fF against the 2 to 4 fF
       estimated.
     - serious
     - Each segment's cascode stands beside its quad switch, so the long bus
       is on the cascode's source. Before drawing, glitch and handover were
       rerun with 60 fF on each MSB and 15 fF on each LSB common node.
     - the heavier-load runs kept in doc/runs; every row on the extracted
       array
   * - R15
     - The DC sweep held pair A off at every code, so the A switches had no
       static check with mismatch.
     - moderate
     - The sweep runs once through each pair and reports the worse of the
       two for INL, DNL and full scale.
     - linearity and array_linearity at every corner, 20 seeds
   * - R16
     - A fault on a model row reruns the model bench, with its transistor
       sine, at every corner. The drivers are 93 % of the PSP instances, and
       the 8-core time is set by the slow_cold ramp alone.
     - serious
     - No fault reruns the model bench. The driver fault's model side runs
       make model-check (the model's block simulations and the model at
       typical, no transistor sine), and its glitch side reruns the glitch
       bench, the shortest whole-DAC transient. Slimmer drivers, KLU and a
       merged extraction bring the cost down.
     - Run time, sections Sixteen sine periods and Whole CI
   * - R17
     - Gate-only dummies with source and drain on vss invert from about
       0.45 V, while the switches invert near 1 V, so the small cells' gates
       would rise 10 to 20 ps late.
     - serious
     - The dummies' source and drain were first put on the cell's own common node,
       and the glitch bench at typ then read 2.4 pV s with the first
       driver, against 0.34 pV s with them on vss, because the dummies'
       channel charge left and rejoined the common node at different
       instants and so reached the outputs with the data (Design failures,
       Dummies on the common node). The dummies are back on vss, sized to
       an MSB gate's charge at mid swing, and the skew is measured.
     - handover bench: clock to gate of cells 0, 4 and 11 with their real
       loads, 6.28 ps of rise skew at slow_cold and 4.19 ps of fall skew at
       fast_hot with the static driver on 7e0d7ea (6.4 and 3.98 ps with the
       first driver), cell 0 early on the rise when cold
       (doc/runs/handover.txt; listed as open in signoff/pending); glitch at
       every corner, and at every crossing with the first driver
   * - R18
     - With rst_n pulled low while bp is high, bn rose at once but bp fell
       only through the keeper, so both B gates were high for 3.7 ns at
       slow_cold.
     - minor
     - Reset forces both pairs' sensing gates as well as the masters, so
       every gate goes to its reset level at once.
     - driver bench, reset asserted during operation: no overlap of the two
       gates of a pair at typ, slow_cold and fast_hot
   * - R19
     - A merged extraction is not exact in mismatch, because the kit draws
       dW and dL as absolute values that m does not scale, and a merge that
       drops pre_layout=0 raises every overlap capacitance.
     - minor
     - Identical fingers are merged with m only, every capacitor, the
       junction areas and pre_layout=0 are kept, and the key is blanked when
       extracting. The mismatch error is pessimistic.
     - inl, dnl and array_inl on the merged netlist; Run time, section
       Merged extraction
   * - R20
     - The DC sweep ran at the default reltol of 1e-3, about 1 uA on the
       1 mA ammeter currents, and one crossed-corner sweep point fell back to
       a transient operating point.
     - serious
     - Tolerances tightened until a tenfold tighter run moved no figure by
       0.01 LSB, and a sweep whose log shows a transient operating point
       fails.
     - the tolerance check kept in doc/runs; pytest on a log with a
       transient operating point

Review of the signed-off design
-------------------------------

Once the specification was signed off, the design was reviewed as a block
that a microcontroller team would drop in: a clock that stops, the drawn
array's metal, the cost of CI and the modes that come next. R24 and R25
belong to the modes, which are not built yet, so they are covered by nothing
so far and stand here as the plan's input. R26 belongs to the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - With clk held high at fast_hot and the next code different, the
       idle pair's next gate had no pull-down and rose 0.37 V in 1 us.
       The on gate's master followed it, and after about 2.7 us the cell
       handed its 128 uA to the other output with no clock edge. A 500 ns
       high phase still passed, so the driver needed a clock above about
       250 kHz that never stopped high.
     - serious
     - Every driver node is held statically. Each pair joins its two
       pull-down nodes while clk is high, so the idle pair's next gate
       borrows its partner's pull-down, and every master is held by its
       own gate between its clocked phases. The driver has 75
       transistors and costs no more per period than the 71 before.
     - clock_stop row at every corner (clk held high, then low, for 20 us
       each), with the planted fault clock_stop_keeper; the driver bench
       at the three corners; cell 11 on the array over the same stops, the
       driver at 1 MS/s and 10 kS/s and the hot crossings (make
       clock-stop, doc/runs/clock_stop.txt); sixteen sine periods side by
       side (doc/runs/sixteen_periods.txt)
   * - R22
     - The array's vss metal drops about 15 mV at full scale, and the
       bias's reference was grounded at the vss pin, so a metal-only
       extraction gave a full scale 22.6 % low at typ, under the
       specification's 0.9 mA. signoff's C-only and RC extractions tie
       every tap to one ideal substrate node and show no drop.
     - blocking
     - The reference, its copy and the cascode resistor take their ground
       from a sense line at the centroid of the array's vss grid, and the
       grid has a Metal2 column in 13 of its 15 track gaps and a Metal2
       collector under the matrix. The metal-only extraction is a build
       product, and the pending row array_ground says why it stands in.
     - ground bench at typ and slow_cold (rows ground_full_scale,
       ground_source_rise, ground_midscale_dnl); the 256-code sweeps on
       the metal-only extraction before and after (doc/runs/ground.txt)
   * - R23
     - One transistor sine a corner and a charge tolerance on the ramp
       bring the CI run of record's 340 CPU minutes to about 280, not the
       200 of the goal, and the static driver, drawn drivers and the modes
       would add more.
     - blocking
     - The wall time is held instead: 45 min on 8 cores at the speed of
       the CI run of record, with the longest runs started first. 200 CPU
       minutes stays a goal in signoff/pending, every new row states its
       cost, and comparisons, long records and sweeps at range ends are
       make targets.
     - CI's CPU and wall time at each landing (Run time, section Whole
       CI); signoff/pending, ci_cpu_budget
   * - R24
     - Sleep: iref is sunk on the vbn bus from vdda, so pulling vbn down
       leaves 10 uA flowing, and wake-up measured at mid-scale would pass
       with any current.
     - serious
     - A series switch in iref and clamps on vbn and vbc; benches feed iref
       from a source with compliance on its own supply; wake-up measured
       at a full-scale code.
     - not built yet (sleep mode)
   * - R25
     - Full-scale range at 12 uA and slow_cold: with vbc set by iref
       through a resistor, the cascode keeps about 0 mV of margin through
       a handover, which the DC sweep cannot see.
     - moderate
     - The units' Vds held independent of iref; the handover bench at both
       ends of the range.
     - not built yet (full-scale range mode)
   * - R26
     - LVS of the whole core against cells/soaquad.spice fails on its
       ideal wire capacitors.
     - moderate
     - The core's LVS schematic holds only the leaf instances; the wire
       loads move into an include that only the benches read.
     - cells/soaquad.spice holds soaquad_core without capacitors, and
       benches/core_wires.inc holds the wire loads read from the core's
       extraction; lvs of soaquad_core in signoff/soaquad_core.toml passed
       in the CI run on 4895bd6
   * - R27
     - The transistor sine took point samples at the centre of each 1/32
       of a period while the model gave the mean over it, which alone
       moves a skew-type spur by about 0.4 dB at a 0.3 ns settling
       constant.
     - minor
     - Both take the mean of v_diff over each 1/32 of a period, through
       the same measurement code.
     - model_agreement in the sine bench; pytest case that the model and
       the transistor record use the same intervals
   * - R28
     - Every bench feeds vdda, vddd and vss from ideal sources and the
       core holds no decoupling, so supply bounce at a host adds to the
       glitch area unseen.
     - moderate
     - The datasheet and README ask for decoupled rails.
     - documents only

The plan gave 55.4 to 61.9 dBc for the quantised 128-sample sine over its
start phase. A scan of every phase gave 56.3 to 61.9 dBc, and the bench's
fixed phase gives 57.4 dBc (59.0 dBc through the held-output measurement).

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
       corner; the decoder's reset test is not built yet (listed in
       signoff/pending)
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
       fast_hot; the flow's slack rows are not built yet (listed)
   * - R6
     - A glitch window that starts at the falling edge misses a cell that
       switches a period early or late, and the glitch run had no full-scale
       step to place the ideal step.
     - serious
     - The window runs from the sampling rising edge to the next handover; a
       0x00 to 0xFF step an even number of periods earlier gives the
       area-equivalent delay.
     - pytest: RC step of known delay, record without the full-scale step
       (must fail); the planted fault on MSB cell 4 is not built yet (listed)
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
     - full_scale at every corner (1.02 mA at typical); the planted fault is
       not built yet (listed)
   * - R10
     - The quantisation floor at 0.45 fs is 66.4 dBc once the sinc droop of
       the fundamental is counted, so 10 ps of skew misses the stretch row.
     - minor
     - Skew held under 5 ps; the model carries each cell's glitch area for
       each direction of a flip.
     - the model is not built yet (listed)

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
     - the model is not built yet; the rule stands in its description and the
       case is listed in signoff/pending
   * - R12
     - Data timing at the ports is not stated. A host that launches data on
       the rising edge that samples it can break hold inside the decoder,
       while the benches change data on the falling edge and the SDC bounds
       only ctl.
     - serious
     - State the setup and hold times of data at the ports, allowing a launch
       on the rising edge, and set matching minimum and maximum input delays
       in the SDC, so that both slack rows cover data.
     - the flow is not built yet; the port timing is in the README and the
       case is listed in signoff/pending

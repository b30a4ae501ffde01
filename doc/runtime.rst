Run time
========

The whole-DAC benches are long transients of about 1470 PSP devices (12
drivers of 114 transistors, the array's 92 devices and the bias), so their CPU
time sets the time of CI. Every run is one ngspice process on one core.

Sixteen sine periods
--------------------

benches/sine.sp was cut to 180 ns (the 2 reset periods and 16 sine periods) and
run by hand at typical with the deck's own settings (gear, default reltol,
250 ps largest step), while seven other ngspice runs shared the 8 cores. It took
217 s: 44 s for the operating point (source stepping, 2959 of 14597 Newton
iterations) and 173 s for the 18 periods, 9.6 s a period at 197 time points
and 3.3 iterations a point. An iteration costs about 15 ms, nearly all of it in
the PSP model's evaluation.

Extrapolated at 9.6 s a period, the ramp (262.5 periods) takes 42 min, the
sine (138.5 periods) 22 min and the glitch bench (32.5 periods, but with
reltol 1e-4 and a 50 ps largest step, about 2.5 times the cost a period)
13 min, at each corner.

Measured runs
-------------

Times of the benches as run by ``signoff sim`` on signoff/soaquad.toml, with
two to eight runs sharing the 8 cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - typ
     - slow_cold
     - fast_hot
   * - ramp
     - 1809 s
     - 3193 s
     - 1815 s
   * - sine
     - 1107 s
     - 1835 s
     - 1106 s
   * - glitch
     - 625 s
     - 1069 s
     - 587 s
   * - linearity, one seed
     - 7 s
     - 5 s
     - 6 s

The extrapolation from 16 periods overestimates the typical runs by about a
third, because the cores were less loaded then. slow_cold takes 1.6 to 1.7
times as long as typical. The ramp, sine and glitch runs add up to about
219 min of CPU, and the 63 DC sweeps to about 6 min.

Whole CI
--------

``bash .ci/run`` on a clean clone, with an empty HOME and a copy of the shared
folder beside it, took 3151 s (52.5 min) on this 8-core machine, and ended in
SIGNOFF OPEN with every failing row listed as open. pytest took 49 s and the
spec check 3092 s. signoff starts the DC sweeps first and the ramps last, so
the slow_cold ramp started about 2 min into the check and set its end.

Once rshunt and the higher DC iteration limit went into the configuration, the
same run on a clean clone took 2428 s (40.5 min), the spec check 2386 s. Every
operating point now converges by gmin or source stepping, and the ramps at
typ and slow_cold both ended about 31 min into the check.

On a machine of 2 cores, signoff runs two benches at a time, so the wall time
is about half the CPU time above, about 110 min by the times above, which were measured with more runs sharing the memory of the machine than two would. That is within the 120 min that CI
may take but above the 30 min that the specification aims at. The ramp at
slow_cold is the longest single run, so more cores shorten CI only down to
about its length.

Run time
========

The whole-DAC benches (ramp, sine and glitch) are long transients, and their
CPU time sets the time of CI. Every run is one ngspice process on one core. A
PSP instance is paid at every time point, so the cost follows the number of
instances: the 12 drivers held 1368 of the first circuit's about 1470, and the
drawn array's extraction lists every finger as a device.

Three things bring the cost down:

* The drivers are slimmer, 71 transistors each where the first circuit had
  114, so 852 instances in the 12 drivers.
* The whole-DAC decks use KLU (``.option klu`` in benches/whole_dac.inc), and
  the ramp and sine decks set ``xtrtol=7``, because ngspice holds trtol at 1
  while the decoder's XSPICE devices are present. The glitch deck keeps trtol
  at 1, since xtrtol=7 moved its slow_cold area by 0.026 pV s, over the
  0.02 pV s allowed (doc/runs/simulator_options.txt).
* The DC sweeps use KLU with a pivot threshold of 1e-2 (``.option klu
  pivrel=1e-2`` in benches/array_sweep.inc). On 20 slow_cold seeds it read
  every INL and DNL within 3e-5 LSB of the default solver, and the 20 runs
  took 578 s of CPU against 815 s, because fewer sweep points fell back to
  gmin or source stepping (doc/runs/dc_solver.txt). Without the threshold an
  earlier slow_cold seed found no operating point with KLU.
* Every bench simulates the array's merged extraction (below).

Sixteen sine periods
--------------------

benches/sine.sp was cut to 180 ns (the 2 reset periods and 16 sine periods)
and run at typical through ``signoff sim signoff/soaquad.toml sine --corner
typ``, for the first circuit (as it landed, with its own options) and for the
present one, at the same time on the same machine, with four other ngspice
runs sharing the 8 cores. CPU is user and system time from /usr/bin/time.

.. list-table::
   :header-rows: 1

   * - Circuit
     - CPU (s)
     - CPU a period (s)
     - Ratio
   * - first circuit: 114-transistor drivers, schematic array, Sparse, trtol 1
     - 314.9
     - 17.5
     - 1
   * - 114-transistor drivers, merged extraction, KLU, xtrtol=7
     - 248.9
     - 13.8
     - 0.79
   * - slim drivers, merged extraction, KLU, xtrtol=7
     - 131.6
     - 7.3
     - 0.42

A period here is one of the 18 simulated, operating point included.

The comparison was repeated at commit f1af327 with the two runs alone on the
machine: signoff's own decks of both circuits at typical, cut to 180 ns, run
by ngspice side by side with signoff's .spiceinit. The first circuit took
309.2 s of CPU (17.2 s a period) and the present one 124.5 s (6.9 s a
period), a ratio of 0.40. The first circuit's figure also gives the speed of
this machine for the figures below.

Merged extraction
-----------------

signoff's extraction of the drawn array lists one device a finger, 1526 MOS
fingers against the schematic's 92 lines. layout/merge_extracted.py puts every
finger's drain and source in one order (swapping ad with as and pd with ps
alike) and writes identical devices as one line with m=count, which gives 157
lines. Every capacitor, the junction areas and pre_layout=0 are kept, and
fingers are never folded into ng, because the model's fringe capacitance
depends on ng. A finger with either junction area at zero keeps its own order,
since the kit then computes all four areas itself. On the DC sweep the merged
and the full netlist agree to 1.7e-5 of full scale, and the merged one takes a
sixth of the CPU.

The merge changes the mismatch. Each merged line is one mismatch draw, and the
kit draws dW and dL as absolute values that m does not scale, so a merged
group's mismatch is larger than that of separate devices (a 32-unit segment
reads 0.147 % against 0.108 %). The figures are therefore pessimistic.

DC sweeps
---------

A linearity run sweeps all 256 codes once through each switch pair in
quarter codes, in Gray order. On the merged extraction it took about 47 s of
CPU at slow_cold with the default solver (946 s for 20 seeds, three at a
time), and about 29 s with KLU (578 s for 20 seeds, six at a time, with up
to two glitch runs beside them). The 63 runs of signoff/soaquad.toml and the
60 of signoff/soaquad_array.toml took about 74 CPU minutes in the CI run
on commit f1af327. A 1.2 V gate swing costs about 40 Newton iterations
whatever the step, which is why the Gray order, with one cell moving per code,
takes about 30 % less than the natural order.

Time-outs
---------

Every bench's time-out is at least twice its longest recorded run, so that a
machine of the same kind at half the speed still passes. The longest recorded
runs are the first circuit's (doc/runs/simulator_options.txt and the CI run
of the first circuit): ramp 3193 s at slow_cold, sine 1835 s, glitch 1069 s.
The crossings, run with up to 16 ngspice runs on the 8 cores, give the
longest runs of the block benches: a DC sweep took 14.6 min (ss, 1.32 V,
-40 C, where each sweep falls back to gmin stepping about 300 times), a
handover run 24.1 min, a driver run 11.3 min and a glitch run 20.3 min
(doc/runs/crossed.txt). The time-outs are 110 min for the ramp, 70 for the
sine bench (the transistor sine beside the model's block simulations, against
the first circuit's 1835 s sine alone), 45 for the glitch bench, 30 for the DC
sweep (signoff's default, written out), 50 for the handover bench and 25 for
the driver bench. The clock-stop bench has 10 min against its longest run of
about 8 s, the ground bench 10 min against 161 s (slow_cold, two runs on a
shared machine), the cell-stop record 60 min and the rate record 20 min
(doc/runs/clock_stop.txt), the decoder bench 5 min against 28 s, and the flow
10 min against 2.7 min (the longest of the runs that built it).

One transistor sine a corner
----------------------------

The sine bench runs three simulations at each corner, side by side in its own
folder: the transistor bin-7 sine, the step record of 88 codes (about 9 min of
one core) and the DC sweep of each cell alone (seconds). The model then builds
in about 20 s in Verilator and runs both of its sines in under a second. The
three corners took 64 CPU minutes (doc/runs/model.txt). Before, the sine deck
and the model bench each ran the same transistor sine, so the CI run of record
paid 63 CPU minutes for the model bench on top of about 40 for the sine decks;
the single sine saves about 40 CPU minutes of every CI run.

The planted fault on cell 8's driver reruns the glitch bench at the three
corners, and its model side runs `make model-check` (the step record and the
model at typ, about 9 min of one core), which signoff runs on a clean copy as
well as on the patched one.

Static driver
-------------

The static driver has 75 transistors against 71, so the whole DAC holds 1064
MOS instances against 1016. The sine deck cut to 180 ns (2 reset periods and
16 sine periods) ran through signoff at typ for the static driver and for the
driver before it, side by side, three pairs on a machine shared with other
runs. The static driver took 0.958, 0.948 and 0.984 of the CPU, 0.963 over
the three pairs, with 1869 time points against 1866
(doc/runs/sixteen_periods.txt). Why it costs a little less with more
devices was not looked into; single pairs on this machine differ by a few
per cent. The comparison ran on the first static netlist (commit
382f368). The final one differs from it only in the width of the three
pull-up devices of bn's master (3.3 um against 3 um), and was not compared
again.

New rows and their cost
-----------------------

* clock_stop, one driver with the clock stopped high and then low for 20 us:
  about 7 CPU s a corner, 22 CPU s for the three, and as much again for its
  planted fault.
* ground_full_scale, ground_source_rise and ground_midscale_dnl, one ground
  bench of four operating points on the metal-only and the C-only array side
  by side: 117 to 161 CPU s at each of typ and slow_cold. The metal-only
  extraction is made once by `make layout`, which takes 130 to 166 CPU s more
  for it.

* driver_clock_stop, the clock-stop bench on the driver's merged extraction
  alone (signoff/soaquad_driver.toml): about 9 CPU s a corner; the whole
  configuration with DRC, LVS and PEX 55 to 63 CPU s (doc/runs/driver_layout.txt).
* unit_current, one unit with its cascode and switch shares on the extracted
  bias (signoff/soaquad_bias.toml): about 2.5 CPU s a corner; the whole
  configuration 24 CPU s. load_match, the two loads over 20 mismatch seeds
  (signoff/soaquad_load.toml): 6 to 7 CPU s a corner; the whole configuration
  36 CPU s (doc/runs/bias_load_layout.txt).
* core_skew, clock to the 48 gates of the drawn core's merged extraction
  over four falling edges (signoff/soaquad_core.toml): 109 to 133 CPU s a
  corner, 360 CPU s for the three (doc/runs/core_skew.txt). Its first
  version let ngspice cap the step at the 2 ps print step and took 981 CPU s
  at typ for skews within 0.11 ps of the present deck. The whole
  configuration, with DRC, LVS, PEX, LEF, the three skew runs and the
  planted fault's LVS, took 433 CPU s, 7.2 min on one core
  (doc/runs/core.txt).

Cuts in this round
------------------

Each was run side by side with the deck it replaces and held to the rules of
doc/runs/simulator_options.txt (no figure may move by more than 0.1 dB,
0.01 LSB or 0.02 pV s):

* The glitch sequence is 20 codes instead of 30: 0.70 of the CPU, with the
  typ area within 0.0001 pV s.
* The glitch deck steps at most 100 ps instead of 50 ps: 0.88 of the CPU,
  with the slow_cold areas within 0.0001 pV s.

Tried and not taken: xtrtol=50 on the ramp (0.61 of the CPU on 58 codes at
typ, but the full ramp at typ stopped with a time step too small in CI, Design
failures), xtrtol=20 and 50 on the sine (0.77 and 0.64 of the CPU,
but the SFDR moved by 0.14 and 0.18 dB), trapezoidal integration on the ramp
(0.79 of the CPU, levels within 0.0103 LSB, over the rule), a 250 ps step on
the glitch deck (0.82 of the CPU, carry area moved by 0.011 pV s, less saving
than 100 ps for more error), and looser DC tolerances (no saving,
doc/runs/dc_solver.txt).

Drawn blocks
------------

Every whole-DAC bench now simulates the merged extraction of the drawn
driver in all 12 cells, the merged extraction of the drawn bias, Magic's
netlist of the loads and the core's wire loads. The driver's extraction
merges Magic's 116 fingers into 79 lines (75 devices in the schematic; each
up_data keeps an edge and a middle line of its own junction areas), so the
device count barely moves, but the wiring adds capacitance to every
switching node of the drivers: 37 fF on clkd, 18 to 19 fF on each gate and
25 to 27 fF on the busy lines. The 16-period sine deck at typ, each pair run
side by side, took 1.147 and 1.118 of the schematic driver's CPU with the
column driver, 1.13 over the two pairs, and 1.070 with the first drawn driver
(doc/runs/sixteen_periods.txt). The bias, with 12 lines for Magic's 25 or 26
fingers, and the loads' four resistors cost nothing measurable.

The drawn blocks' configurations run beside the whole DAC's at the lower
priority: the driver's 55 to 63 CPU s, the bias's 24 CPU s, the loads' 36 CPU s
and the core's about 7 CPU min (its DRC, LVS, extraction, lef check, three
skew runs and its fault's LVS). `make layout` takes about 1.5 CPU min more for
the driver, bias, loads and core, the core's extraction most of it.

Whole CI
--------

``bash .ci/run`` ran on a clean clone of commit 06a0549, alone on the machine,
and exited 0 after 55.0 min of wall time and 273 CPU minutes (16199 s user and
156 s system), with SIGNOFF PASS for signoff/soaquad.toml (five faults of five
caught) and every figure equal to the run on 4895bd6 below. This is the CI run
of record. It is 10 min over the 45 min that the plan allows, on a machine
that ran the earlier record's work in 53.9 min, and 73 CPU minutes over the
goal; a machine of 2 cores would need about 137 min, as an estimate from the
CPU time.

``bash .ci/run`` ran again on a clean clone of commit ca46664, whose code,
benches and configurations are those of 06a0549 and whose documents alone
differ, alone on the machine of a later session. It exited 0 after 63.0 min
and 321 CPU minutes (19103 s user and 186 s system), with SIGNOFF PASS for
signoff/soaquad.toml (five faults of five). Every figure at each corner and
every row's worst over the seeds equal those of the run of record. The same
work took 1.15 times the wall time and 1.18 times the CPU time there (the
whole DAC's spec check 34.3 min against 29.0, its faults 24.7 min against
22.9), so that machine was slower, well within the factor of two that machines
of this kind differ by. At its speed a machine of 2 cores would need about 161
min, as an estimate from the CPU time. The run of record stays the one on
06a0549.

Before it, ``bash .ci/run`` ran on a clean clone of commit 4895bd6, the first with every
block drawn, with an empty HOME and the shared folder beside it, under
/usr/bin/time. It took 72.9 min of wall time and 342 CPU minutes (20331 s
user and 204 s system) and exited 2: every row of signoff/soaquad.toml
passed, and its faults check failed on one item, a fault build that collided
with another on the PCell library's temporary file (Design failures, Two
layout scripts at once; fixed in 06a0549). The build and pytest took about
3.7 min, the whole DAC's spec check 41.2 min, set by the three ramps, and its
five faults 28.0 min, set by the driver fault's glitch run and make
model-check on a clean and a patched copy one after the other. The six
configurations ran side by side, up to 29 runs on the 8 cores in the first
half hour. A helper's layout runs shared the machine in the first 20 minutes
(two ngspice runs at a time), and two 16-period sine decks in the last
15 minutes. Against the run on bd3192d (53.9 min, 265 CPU minutes), the
drawn driver costs about 1.13 a whole-DAC period and the new configurations
about 10 CPU minutes. A machine of 2 cores would need about 171 min, as an
estimate from the CPU time, over CI's 120 min; ci_cpu_budget in
signoff/pending carries the figure.

Before it, ``bash .ci/run`` ran on a clean clone of commit 7e0d7ea, with an empty HOME
and a copy of the shared folder beside it, under /usr/bin/time. It exited 0
after 70.8 min of wall time and 302 CPU minutes (17985 s user and 152 s
system), with SIGNOFF PASS for both signoff/soaquad.toml and
signoff/soaquad_array.toml (doc/runs/ci.txt). Nothing else ran on the
machine until its last 16 minutes, when the handover record and one ground
bench ran beside the faults on cores that the faults left idle. An earlier
clean-clone run on a6afe71, started while other simulations filled the
machine, was stopped partway and gave no figures.

The run took 5.4 min to build (the metal-only extraction about 2.5 of them)
and run pytest, then 28.8 min for the whole DAC's spec check and 36.9 min
for its five planted faults. The array's configuration ran beside the spec
check at a lower priority and ended within it. From the start and end of
each run's files, the runs took the wall times below. These are not CPU
times: in the first 20 minutes the three ramps, the three sine benches with
their two simulations each, two glitch runs and the array's sweeps shared
the 8 cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Sum of wall times (min)
     - Longest (min)
   * - ramp
     - 3
     - 82.9
     - 28.6
   * - sine (transistor sine beside the model's block simulations, then the model)
     - 3
     - 56.5
     - 19.1
   * - glitch
     - 3
     - 29.0
     - 10.7
   * - linearity (signoff/soaquad.toml)
     - 63
     - 39.1
     - 1.0
   * - array_linearity (signoff/soaquad_array.toml, lower priority)
     - 60
     - 235.1
     - 14.1
   * - ground, clock_stop
     - 2, 3
     - 4.3, 0.4
     - 2.1, 0.1
   * - flow, decoder
     - 1, 1
     - 2.3, 0.4
     -

A lower-priority sweep of the array waited for the cores while the
transients ran, which is why its longest run took 14.1 min for about half a
CPU minute of work; that is within half of the 30 min time-out.

The faults set the rest of the wall time. signoff reruns a fault's row at
its corners one after another, and the driver fault's glitch runs took
11.6, 14.8 and 10.2 min, 36.9 min in all, while its model side (make
model-check on a clean and a patched copy, one after the other) took
25.8 min beside them. The other three faults ended within 2.5 min.

The full typ sine took 838 and 841 CPU s (14.0 CPU min) in runs by hand on
this machine while up to eight other simulations shared it, against about
11 CPU minutes on the machine of the CI run of record of the previous round
(06e60bc). At that machine's speed the 70.8 min would be about 56 min, an
estimate, which is 11 min over the 45 min that the plan allows on 8 cores.
The CPU time, 302 minutes, is over the 200 minute goal, and a machine of 2
cores would need about 150 min, over CI's 120 min, as an estimate from the
CPU time. Against the 340 CPU minutes and 72.0 min of the run on 06e60bc,
the single sine saved about 40 CPU minutes, the static driver about 4 % of
every whole-DAC period, and the new rows added about 5 CPU minutes.

Two of the cuts that keep every gate were then taken. The driver fault is
judged on glitch_typ, a row of the project's own with the glitch limit at
typ alone, as function_typ does for the ramp, so it reruns one glitch run
instead of three; the locked glitch row still holds at every corner, and the
fault's glitch is 189 pV s at typ. pytest runs beside the configurations.
A second clean-clone run, on commit bd3192d with nothing else on the
machine, exited 0 after 53.9 min and 265 CPU minutes (15763 s user and 139 s
system), with SIGNOFF PASS for both configurations and every figure equal
to the run on 7e0d7ea (doc/runs/ci.txt). It is the CI run of record for time. The spec check took 28.0 min and
the faults 23.4 min, now set by make model-check on a clean and a patched
copy one after the other (9.2 and about 14 min). At the previous record's
speed (11 against 14.0 CPU minutes for the full typ sine) the 53.9 min are
about 42 min, an estimate, within the 45 min of the plan. The 265 CPU
minutes stay over the 200 minute goal, and a machine of 2 cores would need
about 133 min, over CI's 120 min, as an estimate from the CPU time. The next
limits are the ramps, about 28 min each beside the other runs, and the
model side's two step records.

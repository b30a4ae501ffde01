Design failures
===============

Each failure met while building soaquad, with its cause and the fix that went
in. The newest is at the end.

Array off at the operating point
--------------------------------

The first DC sweep gave 76 nA of full scale. The bias had separate ports for
iref and vbn, and nothing joined them, so the reference leg had no current and
vbn sat at 0.3 mV. In a low-voltage cascode mirror the input node is the gate
bus itself. The bias now has one port, vbn, into which iref is fed. A series
resistor there was not used, because with the 80 pF of the unit gates it puts
a second pole into the mirror's loop.

Gmin stepping at every code of the DC sweep
-------------------------------------------

With the gate voltages jumping between rails from one code to the next, every
point of the 256-code sweep needed gmin stepping, one needed source stepping,
and a sweep took 2 min 40 s. The bits are now smooth functions that move over
the half code after each transition, the sweep runs in quarter codes, and the
post step takes the integer codes, where every gate is at its rail. A sweep
takes 5 s.

Every analysis ran twice
------------------------

In batch mode ngspice runs the control section, whose run command simulates
once, and then simulates the netlist's analysis again. The second run found
the decoder's Icarus simulation finished, left every ctl node at 0 V, and its
power measure failed. Every deck now ends its control section with quit.

Charge sharing in the driver's pull-down
----------------------------------------

A first driver shared one pull-down footer between the two gates of a pair.
The gates shared charge through the footer node and bn fell to 0.6 V while it
should have held vddd. Each output now has its own pull-down device.

48-bit port in the decoder's cosimulation
-----------------------------------------

ngspice's Icarus interface takes ports of up to 32 bits. A 48-bit output hung
ngspice at the first output change, and a 33-bit one put bit 0 on the wrong
node. The wrapper now has two 24-bit outputs, which d_cosim joins most
significant bit first, so the node list still reads ctl47 down to ctl0.

Handover bench timed a crossing that never came
-----------------------------------------------

The handover bench timed the output at the zero crossing of v_diff, but the
other 11 cells hold their current on out_n, so v_diff never crosses zero and
the measures failed. The bench now times out_p at the midpoint of its two
settled levels.

Tiny negative levels counted as failed measures
-----------------------------------------------

The check deck of the decoder's cosimulation counted a measure as failed when
its result was still negative, as each starts from -1. With gear integration a
ctl node at 0 V reads about -1e-104 V, so 120 of 576 levels were counted as
failed. A level now counts as failed only below -0.5 V.

Ramp record refused at its own step limit
-----------------------------------------

The ramp deck runs with a largest time step of 1 ns, which is also the limit
that the ramp's post step allows. ngspice's steps of 1 ns carry rounding in
their last digits, so the post step refused the first typical ramp after a
30 min run. The limit now allows a relative excess of 1e-6, with a test of a
step at the limit and one 1 % above it.

Operating point by the transient fallback
-----------------------------------------

In the first whole CI run the glitch bench at slow_cold found no operating
point by gmin or source stepping, and ngspice fell back to a transient
operating point, which can leave the drivers' latches between states. The
figures agreed with an earlier run, but nothing guaranteed it. Nodes between
two off devices in the drivers' stacks have no DC path but junction leakage,
which is negligible at -40 C. Every simulation now has rshunt = 1 Tohm from
each node to ground (1 pA at 1 V, far below the 4 uA of an LSB) and a DC
iteration limit of 500, with which the operating point converges by gmin
stepping at slow_cold and by source stepping at typ and fast_hot.

Unit sources out of saturation when hot
---------------------------------------

A DC scan of every corner and crossing, with the Vdsat that the kit's model
reports, showed the unit sources (4/8 um, W/L 0.5) 10 mV above Vdsat at
fast_hot and 10 mV below it at ff, 1.08 V and 85 C. Their Vdsat grows from
0.18 V cold to 0.25 V hot, while the cascode bias holds their Vds near 0.26 V
at every corner. The units are now 8/4 um, with the same 32 um2, so their
Vdsat is 0.12 V cold and 0.17 V hot, and the bias resistor went from 25 to
24 kohm. The smallest source margin is now 72 mV (ff, 1.08 V, 85 C). The
units' gm/Id rose from 9 to 15 /V, so their current mismatch rose to about
1 %, which the plan's matching budget allows.

LSB cascode with 37 mV of margin
--------------------------------

At slow_cold the LSB cell's common node sat at 0.407 V against 0.447 V for an
MSB cell, because its 0.63 um switch has a higher threshold, and its cascode
was only 37 mV above Vdsat before any handover dip. Every switch is now twice
as wide (1.25 um a unit, 40 um for an MSB), so the widths still follow the
cell weights, and the LSB cell's common node sits at 0.454 V with 86 mV of
cascode margin. The drivers carry twice the gate load.

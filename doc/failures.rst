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
the half code before each integer code, the sweep runs in quarter codes, and the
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

Clock feedthrough on the held gate of the slim driver
-----------------------------------------------------

The first slim driver held its high gate with a 0.3 um keeper. When the
clocked pull-up let go at the rising clk edge, its channel charge lifted the
gate by about 50 mV, which took 1.5 ns to recover, and every common node and
output followed on each clock. The whole-DAC glitch bench at typ read a held
area of -4.2 pV s and a step delta of 2.03 pV s. Each pair now has 4 um hold
pull-ups that return the gate in about 100 ps at typ.

Dip on the old gate at the falling edge
---------------------------------------

In a first cut of the slim driver the old gate's pull-up was already off when
the clock fell, and the clocked PMOS beside the gate pulled it 83 mV low, so
the driver bench saw the old gate start to fall before the new one rose. The
master node now rises only while clk is low, which keeps the old pull-up on
through the clock edge.

Charge sharing in the driver's master
-------------------------------------

With the clock devices next to the master node, a floating internal node
shared charge with it and lifted bn's master to 0.26 V, so bn rose 9 ps later
than the other gates. The ctl devices now sit next to the master node and the
clock devices at the rails.

Code-dependent fall delay
-------------------------

The fall delay of a gate depended on which gate of the other pair rose, by 25
to 40 ps, through the middle node of the sensing NOR's series pull-up. Smaller
series PMOS devices (0.6 um) cut the spread to 6 to 14 ps.

Both gates of a pair high in a reset
------------------------------------

With reset acting only through the masters, bp fell through its partner path
once bn had risen, an overlap of 150 ps at slow_cold. Reset now also forces
the sensing NORs, so both pairs are idle at once and no pair has two gates
high.

vbn shorted to vss in the layout
--------------------------------

A vbn join on Metal4 between track groups landed next to the dummy column,
on a dummy's gate rail, which is tied to vss, and LVS reported vbn and vss
shorted. The joins now sit in gaps between two active columns.

Fault build refused by the extraction
-------------------------------------

The layout fault's first build ran the whole layout target, whose
extraction refuses a layout that does not match, so the build itself failed
and the fault was not counted as caught. The fault's build now only redraws
the GDS, and signoff's own LVS finds the moved unit.

Junction areas lost in the merge
--------------------------------

The kit's sg13_lv_nmos computes all four junction sizes when as is zero and
then ignores a given ad. Magic writes as=0 with a real ad on many dummy
fingers, and the first merge swapped drain and source on those fingers, which
changed their junctions. A finger with either area at zero now keeps its own
order.

Coupled segment buses
---------------------

The first layout put the segment tracks at a 0.5 um pitch, which gave 150 fF
of coupling between neighbouring buses and up to 470 fF on one bus. A 0.8 um
pitch brings the worst bus to 278 fF.

No operating point with KLU
---------------------------

At slow_cold, mismatch seed 14, the DC sweep's second operating point (pair A
at code 0) failed gmin and source stepping with KLU and fell back to a
transient operating point, which the post step rejects. With ngspice's
default solver the same deck converges. KLU now stays in the whole-DAC
transients, and the DC sweeps use the default solver.

A DC sweep dominated by gate swings
-----------------------------------

On the extracted array a linearity run cost about 80 s of CPU, about 20
Newton iterations a sweep point, because every 1.2 V gate swing takes about
40 iterations whatever the step. The sweep now runs through the codes in Gray
order, so exactly one cell or one thermometer level moves per code, 260 cell
moves against 502, and it takes about 30 % less CPU.

Dummies on the common node
--------------------------

Following the plan, the gate dummies of cells 0 to 4 first had their source
and drain on the cell's own common node, so that their channel would form at
the switch's own gate voltage. The glitch bench at typ then read 2.4 pV s with
the first driver and 3.7 pV s with the slim one (0.34 and 1.6 pV s with the
dummies on vss, schematic in all four runs). A dummy draws its whole channel
charge from the common node when its gate rises and returns it when the gate
falls, at a different instant, and the common node passes that charge to
whichever output its switches serve at that moment. In a cell whose bit flips
the two outputs differ, so the charge lands with the data. The five binary
cells carry 161 um of dummy gate against none in an MSB cell, so the major
carry does not cancel it. The dummies are back on vss, where their charge
goes to ground.

Slim driver sensitive to the dummies' charge
--------------------------------------------

With the dummies on vss, the glitch bench read 1.6 pV s at typ and 1.95 pV s
at slow_cold with the slim driver, against 0.34 and 1.04 pV s with the first
driver (schematic array). A dummy on vss inverts from about 0.45 V, where the
switch it stands in for inverts near 0.9 V, so a binary cell's gate took about
30 % more charge to reach mid swing than an MSB's and switched later. The slim
driver's stacked pull-up and pull-down are weaker than the first driver's
single devices, so the same charge costs it more time. The dummies now take
0.74 of the width they top up, which matches an MSB gate's charge at mid
swing within 10 % at typ, slow_cold and fast_hot (a gate-charge sweep of one
switch against a switch and its dummy). The bench then read 1.01 pV s at typ
and 0.96 pV s at slow_cold.

Handover bench held at -40 C
----------------------------

The handover deck carried a .temp line for runs by hand, which came after
the temperature that signoff supplies and so held every run at -40 C. The
runs at hot corners and crossings read exactly the cold figures, which gave
it away. The line is gone, and the hot runs were repeated.

Every corner at one supply
--------------------------

Each bench deck carried a ``.param vdd`` for runs by hand (1.2 V in the
linearity, glitch, ramp, sine, driver and decoder decks, 1.08 V in the
handover deck). In the decks that signoff writes out on this machine now,
that line follows the header with the corner's supply, and ngspice keeps the
last ``.param`` of a name: an operating point of the slow_cold linearity deck
read vdda at 1.2 V, one of the fast_hot handover deck 1.08 V and one of the
slow_cold driver deck 1.2 V. The runs recorded before did read the corners'
supplies: the driver's clock-to-gate rise was 211 ps at ss, -40 C and 1.32 V
against 334 ps at 1.08 V, and the glitch bench without the line reads the CI
run of record's slow_cold and fast_hot areas (0.118 and 0.304 pV s) to the
last digit. The lines are gone all the same, tests/test_benches.py keeps any
line that sets the supply, temperature or seed out of the benches and cells,
and the crossings were run again.

Model samples taken on its own edge
-----------------------------------

The first behavioural model gave each of its 32 samples a period as the value
of its output at the sample instant. Its first-order edge has a time constant
of 239 ps at typ, shorter than the 312.5 ps between samples, and the step
started 6.5 ps before a sample instant, so that sample read each period's
glitch at its peak. The model then showed a tone at fs/2 of -63 dBc on the
bin-7 sine, where the transistors show -91 dBc, and 58.3 dBc of SFDR at
0.45 fs, all of it that tone. Each sample is now the mean of the model's
output over its own 1/32 of the period, centred on the instant at which the
transistor bench samples, which keeps every glitch's area whatever the phase
of the edge. On the same typ records the model's largest circuit spur went
from -63.0 to -67.8 dBc and its 0.45 fs SFDR from 58.3 to 63.2 dBc.

Glitch record refused on a late cell
------------------------------------

The planted fault that puts cell 8's driver on the rising edge made cell 8
take each code 1.5 periods late. The glitch window closes one and a half
periods after the sampling edge, so at the 0x7F to 0x80 carry the window
ended with cell 8 still off, the step read -35 LSB, and the post step refused
the record as it must refuse a dead DAC. The glitch row then had no value
instead of a failing one. The level after a step is now the settled level of
the new code at the end of its hold, just before the next code is sampled,
so a late cell stays in the ideal step and its lateness lands in the area
(597 pV s with the fault at typ). On healthy records the areas moved by
0.0045 pV s at typ and 0.0042 pV s at slow_cold, the settling after the
window that the old level left out.

Ramp stopped at a looser time step
----------------------------------

The ramp deck was given xtrtol=50, since it reads only settled levels and a
58-code ramp at typ moved no level by more than 0.0052 LSB from xtrtol=7 for
0.61 of the CPU. In the CI run on commit e8b1318 the full ramp at typ stopped
at 2.035 us with a time step too small, and at slow_cold its mismatch-free
DNL read 0.041 LSB against 0.017 LSB at xtrtol=7, over the 0.01 LSB rule. A
short run at one corner had not shown either. The ramp deck is back at
xtrtol=7.

Planted driver fault that raced the decoder
-------------------------------------------

The first patch of the fault on cell 8's driver fed its clock through one
inverter. Its registers then sampled ctl tens of ps after the rising edge,
just as the decoder's outputs changed, and what they caught depended on the
corner: cell 8 came 1.5 periods late at typ and fast_hot and stuck on at
slow_cold, where the glitch record held a wrong code and gave no value, so
signoff did not count the fault as caught. The patch now clocks the driver
through five weak inverters, late enough that it always takes the new code,
half a period early. It then fails the glitch row at every corner (181 to
190 pV s) and the model's check at typ (0.45 fs SFDR of 28.0 dBc).

Ramp stopped with a charge tolerance of 0.1 fC
----------------------------------------------

chgtol=1e-13 on the ramp deck took 0.69 of the Newton iterations on a
100 ns ramp at typ and moved its settled levels by under 0.001 LSB. On the
full ramp at the three corners, typ and fast_hot finished with no bad step
and INL and DNL within 0.0084 LSB of the CI run of record, but slow_cold
stopped at 1.936 us with a time step too small. As with xtrtol=50, a short
run at one corner had not shown it. The ramp deck keeps ngspice's default
chgtol.

Driver nodes held on capacitance with the clock stopped
-------------------------------------------------------

The first driver held two kinds of node on their capacitance alone. While
clk was high the idle pair's next gate had no pull-down, because its master
had already fallen and its own pull-down waits for the master. A master also
floated whenever its clocked paths were both off, for example the on gate's
master with clk low. At fast_hot, with clk held high and the next code
different, the idle gate leaked up, the pair-sensing NOR let go of the on
gate's keeper and the cell handed its current to the other output after
about 2.7 us with no clock edge. The driver now joins the two pull-down
nodes of each pair while clk is high, so the idle pair's next gate borrows
its partner's pull-down, and each master is held by its own gate between
the clocked phases. The keepers of the high gates now run from the gate's
own pull-up node, which its low master holds.

Master hold that slowed the old gate's fall
-------------------------------------------

The first static driver held a master low through a 0.3/0.5 um pull-down
from its own high gate. At the falling edge the old gate's master rises
against that pull-down until the gate has fallen, so it stayed short of the
rail and the old gate's data pull-down was weaker. At slow_cold the clock to
gate fall delay grew from 757-770 ps to 812-840 ps and the 90-10 fall from
142 ps to 194 ps. A 0.15/1 um pull-down, which still outruns the leakage by
far, brought them back to 758-772 ps and 145-150 ps.

Full scale 23 % low from the drop on the array's vss
----------------------------------------------------

The bias grounded its reference device at the vss pin, while the unit sources
sat on the array's vss metal, which carries the whole 1 mA back to that pin.
signoff's C and RC extractions both hide the drop, because Magic ties every
tap to one ideal substrate node. The ground bench on a metal-only extraction
(layout/metal_extract.py) of commit 39b2a7b put the unit sources 15.7 mV above
the pin at code 255 and typ, and full scale at 0.796 mA against 1.033 mA on
the C-only netlist, under the 0.9 mA floor. The reference, the bias's copy and
its cascode resistor now take their ground from a sense line drawn to the
centre of the vss grid, and the grid got a Metal2 column in every track gap
but the two vbn joins and a Metal2 collector along the bottom of the matrix.
At typ the sources now sit 3.3 mV above the pin and full scale is 0.21 %
above the C-only figure.

Sense line with a drop of its own
---------------------------------

The first sense line was a stack of two vias a level and 2 um of Metal4, about
11.7 ohm by Magic's sheet and via values. The reference, the copy and the
cascode resistor draw 30 uA through it, so the reference sat 0.35 mV above the
grid and full scale read 0.61 % high at typ and 0.74 % at slow_cold on the
ground bench, most of the 1 % that the ground may take. The line now has eight
vias a level and 3 um of Metal4 (4.1 ohm), which gives 0.21 % and 0.26 %. The
metal-only netlist carries the line as one resistor, because Magic's
resistance extraction crashes on a second port label of the vss net.

Late bn fall after the masters were held
----------------------------------------

Once every master was held low by its own high gate, gate_bn fell about 3 ps
later and 4 ps slower than the other three gates in the driver bench (90-10
fall 110.8 and 111.7 ps against 107.3 to 108.2 ps at typ). The handovers
that turn bn off (from pair B to pair A) then differed from the rest, and
the glitch bench's area_delta_pvs rose to 0.47 pV s at typ and 0.58 pV s at
slow_cold. bn's master is the only one with three pull-up devices in series
(clk, reset cut, ctl), sized 3 um against the others' two of 2 um. In the
dynamic driver its master sat at about 0.18 V when clk fell, charged by the
stack's two inner nodes when ctl_bn fell, and that head start hid the slower
stack. The hold pull-down now bleeds the master to 0 V during clk high, so
bn's master rose about 20 ps behind the others and its data pull-down was
weaker when busy_a came up. The bleed takes about 2.5 ns at typ (from 0.11 V
to 0.01 V), well inside the 5 ns half period. The three devices are now 3.3
um wide. On commit cda987f the driver bench gives clock to gate fall delays
of 487.1 to 494.4 ps and 90-10 falls of 107.3 to 108.2 ps over the four
gates at typ (144.5 to 146.2 ps at slow_cold), and the glitch bench reads
0.19 pV s at typ and 0.16 pV s at slow_cold. The bin-7 sine's largest
circuit spur, which had moved to bin 64 (fs/2), is back at bin 21 with -73.7
dBc at typ and -78.1 dBc at slow_cold (signoff sim of the sine bench on
commit cda987f).

Cascode replica in triode
-------------------------

The first row on the drawn bias alone put one unit 3.10 % above iref / 2.5 at
fast_hot, over the 3 % that the full-scale budget allows, and 1.25 % above at
typ. The schematic bias gives the same figures, so the drawing is not the
cause. The cascode replica xrefc has its drain on vbn, which is only 0.24 V at
ff and 85 C and 0.30 V at typ, so it runs at a Vds of 39 mV (61 mV at typ)
against a Vdsat of 184 mV. Its source ref_d then sits 73 mV below the unit
sources (0.200 V against 0.273 V at fast_hot), and the 4 um long units copy the
reference at a larger Vds. At slow_cold vbn is 0.37 V, the replica is just
saturated and the error is 0.24 %. No fix has gone in yet. It needs a bias
whose replica keeps its Vds above Vdsat at ff and 85 C, for example a replica
drain that is not the mirror's gate bus, and the row stands in signoff/pending
until then.

First driver layout against the kit's DRC
-----------------------------------------

The first GDS of layout/soaquad_driver.py was LVS clean but failed the kit's DRC in
four ways. Neighbouring pmos 0.4 to 0.6 um apart left pSD gaps under the 0.31 um
pSD.b space, so each pmos row now has one pSD region over it. The via pads were
0.3 um squares of Metal2 (0.09 um², M2.d asks 0.144 um²), so every pad is now 0.26
by 0.56 um and reaches away from the row's other via line, which keeps the 0.05 um
endcap over both vias (M2.c1, V2.c1). The top ntap sat 0.24 um below the rail to keep
its well inside the outline, and its Metal1 came within 0.04 um of the clocked
pull-ups' source bar, so the top rail is now 1.24 um tall with the tap inside it.
Metal3 lines of one net 0.05 um apart merged their Via2s (V2.a), so a net's own
lines are now either one line or 0.45 um apart.

Drawn driver slower than its schematic
--------------------------------------

On the merged extraction of the first drawn driver the driver bench at typ gives
clock to gate delays of 273 to 277 ps rising and 640 to 666 ps falling, against
215 and 487 to 494 ps on the schematic, 0.51 pJ a clock against 0.39, and a fall
spread of 26 ps over the four gates (doc/runs/driver_layout.txt). The layout puts
the masters and the clock in the bottom rows and the output stages at the top, so
their nets run the cell's height: the wiring adds 38.6 fF to clkd, about 100 fF
before, 20 to 24 fF to each gate and 15 to 19 fF to each master. The stages are
wired alike inside their columns, but the lines back to the masters, holds and pair
sensing differ from gate to gate, and so do their loads. Not fixed. A second
floorplan (commit 2119041) stood each master under its own stage in four identical
columns, with the shared gates in a band at the bottom and their nets on tracks
over the middle vddd rail. It cut each master's wiring to about 8.5 fF and each
gate's to 18.3 to 18.9 fF, but the pair sensing and the busy lines now run from the
band up to the stages, so busy_a and busy_b carry 25 to 27 fF (14 before), m_down
24.7 fF (3.6) and rst 21.9 fF (11.6). The driver bench at typ gave 287 to 291 ps
rising and 705 to 723 ps falling, 0.52 pJ a clock, a fall spread of 18 ps, a hold of
200 ps and a 51 ps overlap of a pair's gates in reset, all worse than the first
layout except the spread, so the branch went back to the first layout. clkd keeps
about 37 fF of wiring in both. A layout that matches the gates should keep the pair
sensing and the busy inverters next to the stages, not in the band.

Column driver layout against the kit's DRC
------------------------------------------

The first GDS of the column layout passed its own spacing check of Metal2 and
Metal3 but failed the kit's DRC in two ways. Twenty Via2s had no Metal2 under them
(V2.c1): three gate vias were placed from the wrong origin, the m_down drops met no
track at row D, and the idle tracks were drawn before the lines from row B's near
pads, so they missed those vias. Three far bars and gate straps in rows A and B sat
0.03 to 0.17 um apart (M1.b). The gate vias now take their offsets from the same
origin, the drops end on their own jogs and the tracks are drawn last. idle_rp
moved to the left end of row B, and the idle NOR pull-ups' far vias 0.05 um left.

Core output rails short of the array's
--------------------------------------

The first core drawing extended out_p and out_n to the loads from 1 um inside
the array's outline (x = 310.68 um), but the array's Metal4 rails end at
308.08 um. The loads then sat on rails of their own, and LVS of the core
(signoff's lvs on the core with a driver of ports only, before the drawn
driver existed) found out_p and out_n each without the 24 switch drains. The
extension now starts 1 um inside each rail's own end, read from the Metal4
shape under the array's label.

Core vbc via beside the line
----------------------------

The vbc route took the centre of the bounding box of the array's Metal2 vbc
shape, and that shape includes the cascode gate straps that hang down from
the line, so the Via2 landed at y = 9.6 um instead of on the line at 15.9 um.
The same LVS run found the 12 cascode gates on a net of their own and the
bias's vbc without them. The via now takes the y of the label, which sits on
the line.

Driver gaps under the nBuLay space
----------------------------------

With the drawn driver in place, DRC of the core found six NBL.b errors (nBuLay
space 1.5 um) in the 0.92 um gaps between the thermometer cells' drivers. The
driver's nBuLay shapes over its ntap rails end 0.06 um inside its sides, so
two neighbours' shapes stood about 1 um apart. The core script now carries
every well and nBuLay shape that comes within 1.8 um of both sides of the
driver across each gap, and the core's DRC passes.

Glitch from the drawn driver's coupling
---------------------------------------

With the first drawn driver in every cell (commit 7d70149 of its script) the
whole-DAC glitch at typ rose from 0.188 to 1.79 pV s, against the 2 pV s limit,
and the model's 0.45 fs SFDR fell from 66.4 to 54.0 dBc with its spur at fs/2
(`signoff sim signoff/soaquad.toml glitch sine --corner typ` with the driver,
bias and loads extracted). In a handover the new gate rises, its pair's idle
node falls and busy rises, and only then does the old gate fall. The first
layout's routed lines coupled the gates unevenly onto the pair sensing: busy_a
took 5.67 fF from gate_bp and 2.01 fF from gate_bn, busy_b 3.77 fF from gate_ap
and 1.34 fF from gate_an, and idle_b 2.74 fF from gate_bn against 0.20 fF from
gate_bp. A gate then let go up to 16 ps later at one edge than at the other
(gate_ap 644 and 660 ps after the clock in the driver bench), so the cells that
flip at the major carry handed over at a different time from the others. The
driver bench, which takes the spread over all four gates, did not show it: it
read 26 ps of fall spread on the first layout and 18 ps on the column layout,
and only the whole-DAC glitch told the two apart. The column layout (commit
2119041) draws the four columns alike, which makes the busy couplings equal
(5.04 and 5.04 fF onto busy_a, 4.94 and 4.94 fF onto busy_b); its idle nodes
still take more from the n gate than from the p gate (2.20 against 0.64 fF
onto idle_b, 1.89 against 0.57 fF onto idle_a), the same way in both pairs.
Which of these couplings set the 16 ps was not separated. The column layout
gives 0.098 pV s at typ on the same bench and is the one taken. A third
variant kept the first layout and made its router hold the gate lines 0.8 um
from the idle and busy lines and bring each idle node up between its pair's
gate vias (commit 6b31b6d, not taken). Its pairs' couplings then differ by
0.3 fF or less, and it gave 0.156 pV s at typ with the falls of a gate 3.5 to
7.8 ps apart from edge to edge (6.8 ps on the schematic). The column layout
was kept, because its wiring is listed by hand and alike in every column, where
the variant rests on a track search whose result moves with every change.

Faults on the schematic of a drawn block
----------------------------------------

Once the bias and the driver were simulated as their extractions, the planted
faults reference_fingers and clock_stop_keeper, which patched only the
schematics, no longer reached any bench: the fault's copy kept the extraction
of the unpatched layout. Both now patch the schematic and the layout script
alike, so LVS still matches, and rebuild the block's merged extraction with
`make -B` before the row is rerun. In a copy patched this way the clock-stop
row read 1.0 vddd at fast_hot and full scale 1.294 mA at typ.

Two layout scripts at once
--------------------------

In the CI run on 4895bd6 the faults reference_fingers and clock_stop_keeper
rebuilt the bias and the driver in two copies of the project at the same
time. The kit's PCell library writes a preprocessed module under a fixed
name in the temporary folder and deletes it after loading, so the second
script found the file gone and stopped, and signoff counted the failed build
as no catch. Each layout script now gives the library a temporary folder of
its own before loading it (commit 06a0549). Three scripts started together
then wrote the same geometry as before, compared shape by shape.

Slower handover of the column driver
------------------------------------

The CI run on 4895bd6, with the column driver drawn and extracted in every
cell, met every row, but three figures moved beyond what the specification's
margins hide. The model fitted its handover skew between pair A and pair B at
9.4 ps at typ (2.3 ps at slow_cold, 1.1 ps at fast_hot), and its 0.45 fs SFDR
fell from 66.4 dBc to 61.9 dBc at typ and 53.3 dBc at slow_cold, each time on
the image at fs/2 - f (bin 819), which the stretch row's 50 dBc still covers.
The column driver's shared nets reach the ap and an columns from the band
differently from the bp and bn columns, and its falls at typ spread over
18 ps (Glitch from the drawn driver's coupling). At slow_cold the bin-7
sine's circuit spur rose from -77.1 to -69.6 dBc and its SFDR fell from 58.81
to 57.37 dBc, and the transient ramp, mismatch-free, read INL 0.240 and DNL
0.228 LSB against 0.017 and 0.022 before: the settled level of every odd code
sits about 0.2 LSB high, so cell 0's current reads high in the window 6 to
9.5 ns after the handover. The ramp's steps all stay within 0 to 2 LSB. The
cause of the cell 0 error was not found in this round; the LSB switch needs
its gate at the full 1.08 V at slow_cold, which the drawn driver's slower gate
edges may not reach in time. Not fixed.

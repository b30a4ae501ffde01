* DC sweep of all 256 codes in Gray order through each switch pair in turn, array with its bias and loads

.include array_dc.inc

* smooth Gray bits
* The sweep s visits the codes in Gray order, code = s xor (s >> 1), so one cell or one
* thermometer level group moves per step and the sweep pays about half the gate swings
* of natural order. Bit i of the code toggles at s = (2j+1) 2^i and moves over the half
* code before that point, so the sweep in quarter steps seldom needs gmin stepping, and
* every integer s sees its gates at the rails.
.func held(x, n) {floor((x+0.5)/n) - 2*floor((x+0.5)/(2*n))}
.func ramp(x, n) {min(1, ((x+0.5)/n - floor((x+0.5)/n))*n/0.5)}
.func bit(x, n) {held(x, n)*ramp(x, n) + (1-held(x, n))*(1-ramp(x, n))}
.func either(a, b) {1 - (1-a)*(1-b)}

* sweep and pair sources
vsweep sweep 0 0
vpair pair 0 0

* code bits in Gray order, and the code itself for the post step
bgray0 gray0 0 v=bit(v(sweep)+1, 2)
bgray1 gray1 0 v=bit(v(sweep)+2, 4)
bgray2 gray2 0 v=bit(v(sweep)+4, 8)
bgray3 gray3 0 v=bit(v(sweep)+8, 16)
bgray4 gray4 0 v=bit(v(sweep)+16, 32)
bgray5 gray5 0 v=bit(v(sweep)+32, 64)
bgray6 gray6 0 v=bit(v(sweep)+64, 128)
bgray7 gray7 0 v=bit(v(sweep)+128, 256)
bcode code 0 v=v(gray0) + 2*v(gray1) + 4*v(gray2) + 8*v(gray3) + 16*v(gray4) + 32*v(gray5)
+ + 64*v(gray6) + 128*v(gray7)

* cells: gates 4k to 4k+3 are bn, bp, an and ap of cell k
* Thermometer cell k is on when code[7:5] >= k. Written with products for AND and either()
* for OR, every cell that a level change moves goes across with the one Gray bit that moves.
bbit5 bit5 0 v=either(v(gray7), either(v(gray6), v(gray5)))
bbit6 bit6 0 v=either(v(gray7), v(gray6))
bbit7 bit7 0 v=either(v(gray7), v(gray6)*v(gray5))
bbit9 bit9 0 v=v(gray7)*either(v(gray6), v(gray5))
bbit10 bit10 0 v=v(gray7)*v(gray6)
bbit11 bit11 0 v=v(gray7)*v(gray6)*v(gray5)
xgates0 gray0 pair g3 g2 g1 g0 sweep_gates
xgates1 gray1 pair g7 g6 g5 g4 sweep_gates
xgates2 gray2 pair g11 g10 g9 g8 sweep_gates
xgates3 gray3 pair g15 g14 g13 g12 sweep_gates
xgates4 gray4 pair g19 g18 g17 g16 sweep_gates
xgates5 bit5 pair g23 g22 g21 g20 sweep_gates
xgates6 bit6 pair g27 g26 g25 g24 sweep_gates
xgates7 bit7 pair g31 g30 g29 g28 sweep_gates
xgates8 gray7 pair g35 g34 g33 g32 sweep_gates
xgates9 bit9 pair g39 g38 g37 g36 sweep_gates
xgates10 bit10 pair g43 g42 g41 g40 sweep_gates
xgates11 bit11 pair g47 g46 g45 g44 sweep_gates

* pair B, then pair A, into one file
* Each pair's code column comes from its own sweep, so the post step can check that the
* two sweeps line up and sort the integer points by code.
.control
dc vsweep 0 255 0.25
let ip_b = i(vmeasp)
let in_b = i(vmeasn)
let code_b = v(code)
alter vpair dc=1
dc vsweep 0 255 0.25
let ip_a = i(vmeasp)
let in_a = i(vmeasn)
let code_a = v(code)
let code_b = dc1.code_b
let ip_b = dc1.ip_b
let in_b = dc1.in_b
set wr_singlescale
set wr_vecnames
wrdata linearity.dat ip_a in_a code_a code_b ip_b in_b
quit
.endc

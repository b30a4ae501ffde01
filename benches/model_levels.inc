* Output level of each cell alone, through each switch pair, for the behavioural model

.include array_dc.inc

* cell select
* vcell = 0 leaves every cell off and vcell = c + 1 turns cell c on alone, so each sweep
* point after the first carries one cell's current into out_p.
vcell select 0 0
vpair pair 0 0
.func alone(c) {abs(v(select) - c - 1) < 0.5 ? 1 : 0}
bon0 on0 0 v=alone(0)
bon1 on1 0 v=alone(1)
bon2 on2 0 v=alone(2)
bon3 on3 0 v=alone(3)
bon4 on4 0 v=alone(4)
bon5 on5 0 v=alone(5)
bon6 on6 0 v=alone(6)
bon7 on7 0 v=alone(7)
bon8 on8 0 v=alone(8)
bon9 on9 0 v=alone(9)
bon10 on10 0 v=alone(10)
bon11 on11 0 v=alone(11)

* cells: gates 4k to 4k+3 are bn, bp, an and ap of cell k
xgates0 on0 pair g3 g2 g1 g0 sweep_gates
xgates1 on1 pair g7 g6 g5 g4 sweep_gates
xgates2 on2 pair g11 g10 g9 g8 sweep_gates
xgates3 on3 pair g15 g14 g13 g12 sweep_gates
xgates4 on4 pair g19 g18 g17 g16 sweep_gates
xgates5 on5 pair g23 g22 g21 g20 sweep_gates
xgates6 on6 pair g27 g26 g25 g24 sweep_gates
xgates7 on7 pair g31 g30 g29 g28 sweep_gates
xgates8 on8 pair g35 g34 g33 g32 sweep_gates
xgates9 on9 pair g39 g38 g37 g36 sweep_gates
xgates10 on10 pair g43 g42 g41 g40 sweep_gates
xgates11 on11 pair g47 g46 g45 g44 sweep_gates

* pair B, then pair A
.control
dc vcell 0 12 1
let level_b = v(out_n) - v(out_p)
let cell_b = v(select)
alter vpair dc=1
dc vcell 0 12 1
let level_a = v(out_n) - v(out_p)
let cell_a = v(select)
let level_b = dc1.level_b
let cell_b = dc1.cell_b
set wr_singlescale
set wr_vecnames
wrdata levels.dat cell_a level_a cell_b level_b
quit
.endc

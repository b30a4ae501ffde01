soaquad clock stop: one driver, clk held high for 20 us and then low for 20 us, the next code different each time

* typical models for runs by hand; sign-off supplies the corner's own
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
* The supply vdd comes from signoff at each corner: a .param vdd here would follow
* signoff's header and override it.

.include ../cells/soaquad_driver.spice
.option method=gear reltol=1e-4

.param tstop=20u
.csparam vdd={vdd}
.csparam tstop={tstop}

* clk
* Rises at 5 ns and falls at 10 ns, rises at 15 ns and stays high for tstop,
* stays low for tstop, then rises and falls once more 5 ns apart.
Vclk clk_source 0 PWL(0 0 4.975n 0 5.025n {vdd} 9.975n {vdd} 10.025n 0
+ 14.975n 0 15.025n {vdd} {tstop+14.975n} {vdd} {tstop+15.025n} 0
+ {2*tstop+14.975n} 0 {2*tstop+15.025n} {vdd} {2*tstop+19.975n} {vdd} {2*tstop+20.025n} 0)
Vrst rst_source 0 PWL(0 0 3n 0 3.05n {vdd})

* quad code from the reset code (bn): data 1 at 5 ns (ap), 0 at 15 ns (bn), 1 after the low stop (ap)
Vap ap_source 0 PWL(0 0 5.3n 0 5.35n {vdd} 15.3n {vdd} 15.35n 0
+ {2*tstop+15.3n} 0 {2*tstop+15.35n} {vdd})
Van an_source 0 0
Vbp bp_source 0 0
Vbn bn_source 0 PWL(0 {vdd} 5.3n {vdd} 5.35n 0 15.3n 0 15.35n {vdd}
+ {2*tstop+15.3n} {vdd} {2*tstop+15.35n} 0)

.include driver_load.inc

.control
let failed = 0
let v50 = 0.5*vdd
let v90 = 0.9*vdd
let v10 = 0.1*vdd

* The step ceiling is loose, since every node sits still through the stops and
* the truncation error still resolves the edges.
let t_total = 2*tstop + 30n
save clk gate_ap gate_an gate_bp gate_bn xdriver.m_ap xdriver.m_an xdriver.m_bp xdriver.m_bn
tran 10p $&t_total 0 20n

* falling edges that end each stop
let t_fall_high = -1
let t_fall_low = -1
meas tran t_fall_high when v(clk)=$&v50 fall=2
meas tran t_fall_low when v(clk)=$&v50 fall=3
if (t_fall_high lt 0) or (t_fall_low lt 0)
  let failed = failed + 1
end

* each node's rail in each stop, 1 for vddd
* clk high: ap on and bn next. clk low: bn on and ap next.
compose rail_high values 1 0 0 0 0 1 1 0
compose rail_low values 0 0 0 1 1 1 1 0
* A master is judged from 3 ns after its ctl moves until the next clk edge.
let window_start = vector(4)
let window_end = vector(4)
let window_start[0] = 12n
let window_end[0] = t_fall_high
let window_start[1] = t_fall_high + 3n
let window_end[1] = t_fall_low
let window_start[2] = 18.3n
let window_end[2] = t_fall_high
let window_start[3] = t_fall_high + 3n
let window_end[3] = t_fall_low - 5n

* largest distance from the rail over each stop
let gate_worst = 0
let master_worst = 0
let k = 0
foreach node gate_ap gate_an gate_bp gate_bn xdriver.m_ap xdriver.m_an xdriver.m_bp xdriver.m_bn
  let rails = vector(2)
  let rails[0] = rail_high[$&k]
  let rails[1] = rail_low[$&k]
  foreach stop 0 1
    let distance = mag(v($node) - rails[$stop]*vdd)
    let window = $stop + 2*(k ge 4)
    let t_start = window_start[$&window]
    let t_end = window_end[$&window]
    let worst = -1
    meas tran worst max distance from=$&t_start to=$&t_end
    if worst lt 0
      let failed = failed + 1
    end
    let ratio = worst/vdd
    echo "stop $stop, $node: $&ratio vddd from its rail"
    if k lt 4
      let gate_worst = (ratio gt gate_worst)*ratio + (ratio le gate_worst)*gate_worst
    else
      let master_worst = (ratio gt master_worst)*ratio + (ratio le master_worst)*master_worst
    end
  end
  let k = k + 1
end

* the falling edge after each stop applies the waiting code
let check_high = t_fall_high + 3n
let check_low = t_fall_low + 3n
let bn_after_high = -1
let ap_after_high = -1
let ap_after_low = -1
let bn_after_low = -1
meas tran bn_after_high find v(gate_bn) at=$&check_high
meas tran ap_after_high find v(gate_ap) at=$&check_high
meas tran ap_after_low find v(gate_ap) at=$&check_low
meas tran bn_after_low find v(gate_bn) at=$&check_low
if (bn_after_high lt -0.5) or (ap_after_high lt -0.5) or (ap_after_low lt -0.5) or (bn_after_low lt -0.5)
  let failed = failed + 1
end
let codes_missed = (bn_after_high lt v90) + (ap_after_high gt v10) + (ap_after_low lt v90) + (bn_after_low gt v10)

* a failed measure or a missed code reads as a full swing
if (failed gt 0) or (codes_missed gt 0)
  let gate_worst = 1
end
echo "codes_missed = $&codes_missed"
echo "master_deviation_ratio = $&master_worst"
echo "gate_deviation_ratio = $&gate_worst"
echo "failed_measures = $&failed"
.endc

.end

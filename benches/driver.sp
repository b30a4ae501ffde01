soaquad driver testbench, four MSB switch gates

* typical models for runs by hand; sign-off supplies the corner's own
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
* The supply vdd comes from signoff at each corner: a .param vdd here would follow
* signoff's header and override it.

.include ../cells/soaquad_driver.spice
.option method=gear reltol=1e-4

* decoder output delay after the rising clk edge (50 % to 50 %)
.param tdec=0.3n
.csparam vdd={vdd}

* reset pulses during operation, off in the handover run
.param treset=200n

* clk rises at 5 ns + k 10 ns and falls 5 ns later
Vclk clk_source 0 PULSE(0 {vdd} 4.975n 50p 50p 4.95n 10n)
Vrst rst_source 0 PWL(0 0 3n 0 3.05n {vdd}
+ {treset} {vdd} {treset+50p} 0 {treset+1.5n} 0 {treset+1.55n} {vdd}
+ {treset+36n} {vdd} {treset+36.05n} 0 {treset+39.5n} 0 {treset+39.55n} {vdd})

* quad code, data 1 1 0 0 0 1 1 0 from the reset code (bn)
Vap ap_source 0 PWL(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 65n 0 65.05n {vdd} 75n {vdd} 75.05n 0) td={tdec-25p}
Van an_source 0 PWL(0 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0 45n 0 45.05n {vdd} 55n {vdd} 55.05n 0) td={tdec-25p}
Vbp bp_source 0 PWL(0 0 15n 0 15.05n {vdd} 25n {vdd} 25.05n 0 55n 0 55.05n {vdd} 65n {vdd} 65.05n 0) td={tdec-25p}
Vbn bn_source 0 PWL(0 {vdd} 5n {vdd} 5.05n 0 35n 0 35.05n {vdd} 45n {vdd} 45.05n 0 75n 0 75.05n {vdd}) td={tdec-25p}

.include driver_load.inc

.control
let v10 = 0.1*vdd
let v50 = 0.5*vdd
let v90 = 0.9*vdd
let v95 = 0.95*vdd
let ps = 1e12
let period = 10n

* operating point with rst_n low
op
let reset_code_ok = (v(gate_bn) gt v90) and (v(gate_ap) lt v10) and (v(gate_an) lt v10) and (v(gate_bp) lt v10)
let latch_max_mid = 0
foreach node gate_ap gate_an gate_bp gate_bn xdriver.m_ap xdriver.m_an xdriver.m_bp xdriver.m_bn xdriver.clkd xdriver.busy_a xdriver.busy_b xdriver.idle_a xdriver.idle_b
  let level = v($node)/vdd
  let mid = 0.5 - mag(level - 0.5)
  if mid gt latch_max_mid
    let latch_max_mid = mid
  end
end
echo "op_gate_ap_v = $&v(gate_ap)"
echo "op_gate_an_v = $&v(gate_an)"
echo "op_gate_bp_v = $&v(gate_bp)"
echo "op_gate_bn_v = $&v(gate_bn)"
echo "op_reset_code_ok = $&reset_code_ok"
echo "op_latch_worst_distance_from_rail = $&latch_max_mid"

* handovers at every falling edge from 10 ns to 80 ns
save clk gate_ap gate_an gate_bp gate_bn i(vdd)
tran 2p 85n

let vclk = v(clk)
let clk_fall = -1
meas tran clk_fall when vclk=$&v50 fall=1
let failed = 0
if clk_fall lt 0
  let failed = failed + 1
end

let total = v(gate_ap) + v(gate_an) + v(gate_bp) + v(gate_bn)
let max_a = (v(gate_ap) + v(gate_an) + mag(v(gate_ap) - v(gate_an)))/2
let max_b = (v(gate_bp) + v(gate_bn) + mag(v(gate_bp) - v(gate_bn)))/2
let max_all = (max_a + max_b + mag(max_a - max_b))/2

let delay_rise_min = 1
let delay_rise_max = 0
let delay_fall_min = 1
let delay_fall_max = 0
let rise_min = 1
let rise_max = 0
let fall_min = 1
let fall_max = 0
let level_min = 10
let level_max = 0
foreach gate gate_ap gate_an gate_bp gate_bn
  let vgate = v($gate)
  let rest = total - vgate
  foreach n 1 2
    let t_rise = -1
    let t_fall = -1
    let t_rise_time = -1
    let t_fall_time = -1
    let level = -1
    meas tran t_rise when vgate=$&v50 rise=$n
    meas tran t_fall when vgate=$&v50 fall=$n
    meas tran t_rise_time trig vgate val=$&v10 rise=$n targ vgate val=$&v90 rise=$n
    meas tran t_fall_time trig vgate val=$&v90 fall=$n targ vgate val=$&v10 fall=$n
    meas tran level find rest when vgate=$&v95 fall=$n
    if (t_rise lt 0) or (t_fall lt 0) or (t_rise_time lt 0) or (t_fall_time lt 0) or (level lt 0)
      let failed = failed + 1
    end
    let d_rise = t_rise - clk_fall - floor((t_rise - clk_fall)/period)*period
    let d_fall = t_fall - clk_fall - floor((t_fall - clk_fall)/period)*period
    echo "$gate edge $n: delay rise $&d_rise fall $&d_fall, rise time $&t_rise_time fall time $&t_fall_time, rising gate at fall start $&level"
    let delay_rise_min = (d_rise lt delay_rise_min)*d_rise + (d_rise ge delay_rise_min)*delay_rise_min
    let delay_rise_max = (d_rise gt delay_rise_max)*d_rise + (d_rise le delay_rise_max)*delay_rise_max
    let delay_fall_min = (d_fall lt delay_fall_min)*d_fall + (d_fall ge delay_fall_min)*delay_fall_min
    let delay_fall_max = (d_fall gt delay_fall_max)*d_fall + (d_fall le delay_fall_max)*delay_fall_max
    let rise_min = (t_rise_time lt rise_min)*t_rise_time + (t_rise_time ge rise_min)*rise_min
    let rise_max = (t_rise_time gt rise_max)*t_rise_time + (t_rise_time le rise_max)*rise_max
    let fall_min = (t_fall_time lt fall_min)*t_fall_time + (t_fall_time ge fall_min)*fall_min
    let fall_max = (t_fall_time gt fall_max)*t_fall_time + (t_fall_time le fall_max)*fall_max
    let level_min = (level lt level_min)*level + (level ge level_min)*level_min
    let level_max = (level gt level_max)*level + (level le level_max)*level_max
  end
end

let sum_low = -1
let max_low = -1
let supply_current = 1
meas tran sum_low min total from=9n to=85n
meas tran max_low min max_all from=9n to=85n
meas tran supply_current avg i(vdd) from=10n to=80n
if (sum_low lt 0) or (max_low lt 0) or (supply_current gt 0)
  let failed = failed + 1
end

let delay_rise_min_ps = delay_rise_min*ps
let delay_rise_max_ps = delay_rise_max*ps
let delay_rise_skew_ps = (delay_rise_max - delay_rise_min)*ps
let delay_fall_min_ps = delay_fall_min*ps
let delay_fall_max_ps = delay_fall_max*ps
let rise_10_90_min_ps = rise_min*ps
let rise_10_90_max_ps = rise_max*ps
let fall_90_10_min_ps = fall_min*ps
let fall_90_10_max_ps = fall_max*ps
let level_min_ratio = level_min/vdd
let level_max_ratio = level_max/vdd
let sum_low_v = sum_low
let max_low_ratio = max_low/vdd
let energy_per_clock_pj = -supply_current*vdd*period*ps
echo "clk_to_gate_rise_min_ps = $&delay_rise_min_ps"
echo "clk_to_gate_rise_max_ps = $&delay_rise_max_ps"
echo "clk_to_gate_rise_skew_ps = $&delay_rise_skew_ps"
echo "clk_to_gate_fall_min_ps = $&delay_fall_min_ps"
echo "clk_to_gate_fall_max_ps = $&delay_fall_max_ps"
echo "gate_rise_10_90_min_ps = $&rise_10_90_min_ps"
echo "gate_rise_10_90_max_ps = $&rise_10_90_max_ps"
echo "gate_fall_90_10_min_ps = $&fall_90_10_min_ps"
echo "gate_fall_90_10_max_ps = $&fall_90_10_max_ps"
echo "rising_gate_at_fall_start_min = $&level_min_ratio"
echo "rising_gate_at_fall_start_max = $&level_max_ratio"
echo "gate_sum_min_v = $&sum_low_v"
echo "gate_max_min_ratio = $&max_low_ratio"
echo "energy_per_clock_pj = $&energy_per_clock_pj"

* hold of the high gate while clk is high
* The area of the high gate's departure from vddd, from each rising clk edge to
* the next falling one, shows how long the clocked pull-up's release lingers.
let hold_error = mag(max_all - vdd)
let hold_area_max = 0
foreach start 15n 25n 35n 45n 55n 65n 75n
  let window_end = $start + 5n
  let hold_area = -1
  meas tran hold_area integ hold_error from=$start to=$&window_end
  if hold_area lt 0
    let failed = failed + 1
  end
  let hold_area_max = (hold_area gt hold_area_max)*hold_area + (hold_area le hold_area_max)*hold_area_max
end
let hold_area_mv_ns = hold_area_max*1e12
echo "gate_hold_area_mv_ns = $&hold_area_mv_ns"
set failed_count = "$&failed"

* reset during operation
* rst_n is pulled low while gate_bp is high, once with clk high and once with
* clk low, and released with clk high. ctl runs on as if the decoder were not
* reset. The overlap is the time both gates of a pair are above vddd/2 within
* 1.4 ns of the assertion, when every gate must be at its reset value.
alterparam treset=26.5n
reset
save clk rst_n gate_ap gate_an gate_bp gate_bn
tran 5p 75n
let failed = 0
let overlap_max = 0
let settle_max = 0
foreach start 26.5n 62.5n
  let window_end = $start + 1.4n
  let both_a = (v(gate_ap) gt v50) and (v(gate_an) gt v50)
  let both_b = (v(gate_bp) gt v50) and (v(gate_bn) gt v50)
  let overlap_a = -1
  let overlap_b = -1
  let t_assert = -1
  let t_bp_low = -1
  let t_bn_high = -1
  meas tran overlap_a integ both_a from=$start to=$&window_end
  meas tran overlap_b integ both_b from=$start to=$&window_end
  meas tran t_assert when v(rst_n)=$&v50 fall=1 from=$start
  meas tran t_bp_low when v(gate_bp)=$&v10 fall=1 from=$start
  meas tran t_bn_high when v(gate_bn)=$&v90 rise=1 from=$start
  let ap_end = -1
  let an_end = -1
  let bp_end = -1
  let bn_end = -1
  meas tran ap_end find v(gate_ap) at=$&window_end
  meas tran an_end find v(gate_an) at=$&window_end
  meas tran bp_end find v(gate_bp) at=$&window_end
  meas tran bn_end find v(gate_bn) at=$&window_end
  if (overlap_a lt 0) or (overlap_b lt 0) or (t_assert lt 0) or (t_bp_low lt 0) or (t_bn_high lt 0)
    let failed = failed + 1
  end
  if (ap_end lt -0.5) or (an_end lt -0.5) or (bp_end lt -0.5) or (bn_end lt -0.5)
    let failed = failed + 1
  end
  let wrong = (ap_end gt v10) + (an_end gt v10) + (bp_end gt v10) + (bn_end lt v90)
  let overlap = (overlap_a + overlap_b)*ps
  let settle = (t_bp_low - t_assert)*ps
  let settle_bn = (t_bn_high - t_assert)*ps
  let settle = (settle_bn gt settle)*settle_bn + (settle_bn le settle)*settle
  echo "reset at $start: pair A overlap $&overlap_a, pair B overlap $&overlap_b, settled after $&settle ps, $&wrong gates off their reset value"
  let failed = failed + wrong
  let overlap_max = (overlap gt overlap_max)*overlap + (overlap le overlap_max)*overlap_max
  let settle_max = (settle gt settle_max)*settle + (settle le settle_max)*settle_max
end
echo "reset_pair_overlap_ps = $&overlap_max"
echo "reset_settle_ps = $&settle_max"
let failed_count = $failed_count + failed
set failed_count = "$&failed_count"

* capture with ctl early and late in the period
* With ctl 50 ps after the rising edge a master-slave race would show the new
* code within that clk-high phase; with ctl 4 ns after it a short setup would
* keep the old code after the falling edge. The gate of each period's code is
* checked 3 ns after every falling edge and 1 ns after the next rising edge.
alterparam treset=200n
set capture_errors = 0
foreach delay 50p 4n
  alterparam tdec=$delay
  reset
  save gate_ap gate_an gate_bp gate_bn
  tran 10p 87n
  let total = v(gate_ap) + v(gate_an) + v(gate_bp) + v(gate_bn)
  let errors = 0
  let failed = 0
  let k = 0
  foreach code gate_ap gate_bp gate_an gate_bn gate_an gate_bp gate_ap gate_bn
    let rest = total - v($code)
    foreach after 3n 6n
      let t_check = 10n + k*10n + $after
      let high = -1
      let low = -1
      meas tran high find v($code) at=$&t_check
      meas tran low find rest at=$&t_check
      if (high lt -0.5) or (low lt -0.5)
        let failed = failed + 1
      end
      let errors = errors + ((high lt v90) or (low gt v10))
    end
    let k = k + 1
  end
  echo "ctl $delay after the rising edge: $&errors capture errors"
  let capture_errors = $capture_errors + errors
  set capture_errors = "$&capture_errors"
  let failed_count = $failed_count + failed
  set failed_count = "$&failed_count"
end
echo "capture_errors = $capture_errors"
echo "failed_measures = $failed_count"

* setup and hold: ctl moves off ps after the falling clk edge (negative is before)
* Vectors do not survive a new plot, so the search keeps its state in variables.
set setup_ps = none
set hold_ps = none
set all_new = 1
set have_hold = 0
foreach off -800 -600 -400 -300 -250 -200 -150 -100 -50 0 50 100 200
  let t_change = 5n + $off*1p
  alterparam tdec=$&t_change
  reset
  tran 2p 13n
  let ap_now = -1
  let bn_now = -1
  meas tran ap_now find v(gate_ap) at=12.5n
  meas tran bn_now find v(gate_bn) at=12.5n
  let captured_new = (ap_now gt 0.9*vdd) and (bn_now lt 0.1*vdd) and (bn_now gt -0.5)
  let captured_old = (ap_now lt 0.1*vdd) and (ap_now gt -0.5) and (bn_now gt 0.9*vdd)
  echo "ctl edge at $off ps: new $&captured_new old $&captured_old"
  if captured_new
    if $all_new eq 1
      let setup = -1*$off
      set setup_ps = "$&setup"
    end
  else
    set all_new = 0
  end
  if captured_old
    if $have_hold eq 0
      set hold_ps = $off
      set have_hold = 1
    end
  else
    set have_hold = 0
  end
end
echo "setup_ps = $setup_ps"
echo "hold_ps = $hold_ps"
.endc

.end

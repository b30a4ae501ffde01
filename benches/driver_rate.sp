soaquad driver at low update rates: six codes at 1 MS/s and at 10 kS/s

* typical models for runs by hand; sign-off supplies the corner's own
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.include ../cells/soaquad_driver.spice
.option method=gear reltol=1e-4

.param period=1u
.csparam vdd={vdd}
.csparam period={period}

* clk rises at 5 ns + k period, with a 50 % duty cycle
Vclk clk_source 0 PULSE(0 {vdd} 4.975n 50p 50p {period/2-50p} {period})
Vrst rst_source 0 PWL(0 0 3n 0 3.05n {vdd})

* quad code from the reset code (bn), 0.3 ns after each rising edge: data 1 1 0 0 1 0
Vap ap_source 0 PWL(0 0 5.3n 0 5.35n {vdd} {period+5.3n} {vdd} {period+5.35n} 0
+ {4*period+5.3n} 0 {4*period+5.35n} {vdd} {5*period+5.3n} {vdd} {5*period+5.35n} 0)
Vbp bp_source 0 PWL(0 0 {period+5.3n} 0 {period+5.35n} {vdd} {2*period+5.3n} {vdd} {2*period+5.35n} 0)
Van an_source 0 PWL(0 0 {2*period+5.3n} 0 {2*period+5.35n} {vdd} {3*period+5.3n} {vdd} {3*period+5.35n} 0)
Vbn bn_source 0 PWL(0 {vdd} 5.3n {vdd} 5.35n 0 {3*period+5.3n} 0 {3*period+5.35n} {vdd}
+ {4*period+5.3n} {vdd} {4*period+5.35n} 0 {5*period+5.3n} 0 {5*period+5.35n} {vdd})

.include driver_load.inc

.control
let v50 = 0.5*vdd
* gate high after each falling edge, 0 to 3 for ap an bp bn
compose expected values 0 2 1 3 0 3
set failed_count = 0
set worst_text = 0
foreach rate_period 1u 100u
  alterparam period=$rate_period
  reset
  let failed = 0
  let t_total = 6.5*$rate_period + 5n
  let t_ceiling = $rate_period/200
  save clk gate_ap gate_an gate_bp gate_bn
  tran 10p $&t_total 0 $&t_ceiling

  * every gate within reach of its rail from 3 ns after each falling edge to the next
  let worst = 0
  foreach k 0 1 2 3 4 5
    let t_start = 5n + ($k + 0.5)*$rate_period + 3n
    let t_end = t_start + $rate_period - 3n
    let g = 0
    foreach node gate_ap gate_an gate_bp gate_bn
      let rail = (expected[$k] eq g)*vdd
      let distance = mag(v($node) - rail)
      let largest = -1
      meas tran largest max distance from=$&t_start to=$&t_end
      if largest lt 0
        let failed = failed + 1
      end
      let worst = (largest gt worst)*largest + (largest le worst)*worst
      let g = g + 1
    end
  end
  let ratio = worst/vdd
  if failed gt 0
    let ratio = 1
  end
  echo "period $rate_period: largest gate distance from its rail $&ratio vddd"
  let failed_count = $failed_count + failed
  set failed_count = "$&failed_count"
  let worst_all = ($worst_text gt ratio)*$worst_text + ($worst_text le ratio)*ratio
  set worst_text = "$&worst_all"
  if $rate_period eq 1u
    echo "gate_deviation_ratio_1msps = $&ratio"
  else
    echo "gate_deviation_ratio_10ksps = $&ratio"
  end
end
echo "gate_deviation_ratio = $worst_text"
echo "failed_measures = $failed_count"
.endc

.end

soaquad cell stop: cell 11 with its driver on the array, clk held high and then low for 20 us

* fast_hot models for runs by hand; sign-off supplies the corner's own
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs

.include ../cells/soaquad_bias.spice
.include ../cells/soaquad_array.spice
.include ../cells/soaquad_driver.spice
.include ../cells/soaquad_load.spice
.option method=gear reltol=1e-4

.param tstop=20u
.csparam vdd={vdd}
.csparam tstop={tstop}

vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
iiref vdda vbn 10u

xbias vbn vbc vdda 0 vss_sense soaquad_bias
xload out_p out_n vdda 0 soaquad_load
cnextp out_p 0 0.5p
cnextn out_n 0 0.5p

* array, cell 11 switched, every other cell holding bn through a driver's resistance
xarray out_p out_n vbn vbc
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11
+ g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23
+ g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35
+ g36 g37 g38 g39 g40 g41 g42 g43 g44 g45 g46 g47
+ 0 vss_sense soaquad_array
rhold0 vddd g0 500
rhold1 0 g1 500
rhold2 0 g2 500
rhold3 0 g3 500
rhold4 vddd g4 500
rhold5 0 g5 500
rhold6 0 g6 500
rhold7 0 g7 500
rhold8 vddd g8 500
rhold9 0 g9 500
rhold10 0 g10 500
rhold11 0 g11 500
rhold12 vddd g12 500
rhold13 0 g13 500
rhold14 0 g14 500
rhold15 0 g15 500
rhold16 vddd g16 500
rhold17 0 g17 500
rhold18 0 g18 500
rhold19 0 g19 500
rhold20 vddd g20 500
rhold21 0 g21 500
rhold22 0 g22 500
rhold23 0 g23 500
rhold24 vddd g24 500
rhold25 0 g25 500
rhold26 0 g26 500
rhold27 0 g27 500
rhold28 vddd g28 500
rhold29 0 g29 500
rhold30 0 g30 500
rhold31 0 g31 500
rhold32 vddd g32 500
rhold33 0 g33 500
rhold34 0 g34 500
rhold35 0 g35 500
rhold36 vddd g36 500
rhold37 0 g37 500
rhold38 0 g38 500
rhold39 0 g39 500
rhold40 vddd g40 500
rhold41 0 g41 500
rhold42 0 g42 500
rhold43 0 g43 500

* clk and code as in the clock-stop bench: ap at 10 ns, bn after the high stop, ap after the low stop
vclk clk_source 0 pwl(0 0 4.975n 0 5.025n {vdd} 9.975n {vdd} 10.025n 0
+ 14.975n 0 15.025n {vdd} {tstop+14.975n} {vdd} {tstop+15.025n} 0
+ {2*tstop+14.975n} 0 {2*tstop+15.025n} {vdd} {2*tstop+19.975n} {vdd} {2*tstop+20.025n} 0)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 3n 0 3.05n {vdd})
rrst rst_source rst_n 50
vap ap_source 0 pwl(0 0 5.3n 0 5.35n {vdd} 15.3n {vdd} 15.35n 0
+ {2*tstop+15.3n} 0 {2*tstop+15.35n} {vdd})
vbn_ctl bn_source 0 pwl(0 {vdd} 5.3n {vdd} 5.35n 0 15.3n 0 15.35n {vdd}
+ {2*tstop+15.3n} {vdd} {2*tstop+15.35n} 0)
rap ap_source ctl_ap 1k
ran 0 ctl_an 1k
rbp 0 ctl_bp 1k
rbn bn_source ctl_bn 1k

xdrv11 clk rst_n ctl_ap ctl_an ctl_bp ctl_bn g47 g46 g45 g44 vddd 0 soaquad_driver

.control
let failed = 0
let v50 = 0.5*vdd

* The step ceiling is loose, since every node sits still through the stops and
* the truncation error still resolves the edges.
let t_total = 2*tstop + 30n
save clk out_p out_n g44 g45 g46 g47
tran 10p $&t_total 0 20n

let t_fall_high = -1
let t_fall_low = -1
meas tran t_fall_high when v(clk)=$&v50 fall=2
meas tran t_fall_low when v(clk)=$&v50 fall=3
if (t_fall_high lt 0) or (t_fall_low lt 0)
  let failed = failed + 1
end

* output against its level over each stop
* The high stop is judged from 3 ns after the rising edge that starts it and the
* low stop up to the rising edge that ends it, since that edge's feedthrough
* kick comes in every period. The windows with those edges show the kick.
let vdiff = v(out_n) - v(out_p)
let t_rise_last = t_fall_low - 5n
let starts = vector(4)
let ends = vector(4)
let starts[0] = 18n
let ends[0] = t_fall_high
let starts[1] = t_fall_high + 4n
let ends[1] = t_rise_last
let starts[2] = 14n
let ends[2] = t_fall_high
let starts[3] = t_fall_high + 4n
let ends[3] = t_fall_low
let worst_mv = 0
let kick_mv = 0
foreach window 0 1 2 3
  let t_start = starts[$window]
  let t_end = ends[$window]
  let level = -10
  meas tran level find vdiff at=$&t_start
  let drift = vdiff - level
  let drift_max = -10
  let drift_min = 10
  meas tran drift_max max drift from=$&t_start to=$&t_end
  meas tran drift_min min drift from=$&t_start to=$&t_end
  if (level lt -5) or (drift_max lt -5) or (drift_min gt 5)
    let failed = failed + 1
  end
  let largest_mv = 1e3*((drift_max gt -drift_min)*drift_max + (drift_max le -drift_min)*(-drift_min))
  echo "window $window: level $&level V, largest departure $&largest_mv mV"
  if $window lt 2
    let worst_mv = (largest_mv gt worst_mv)*largest_mv + (largest_mv le worst_mv)*worst_mv
  else
    let kick_mv = (largest_mv gt kick_mv)*largest_mv + (largest_mv le kick_mv)*kick_mv
  end
end

* the stopped code's sign, then the new code's after each stop
let after_high = -10
let after_low = -10
let check_high = t_fall_high + 5n
let check_low = t_fall_low + 5n
meas tran after_high find vdiff at=$&check_high
meas tran after_low find vdiff at=$&check_low
echo "output_after_high_stop_v = $&after_high"
echo "output_after_low_stop_v = $&after_low"
if failed gt 0
  let worst_mv = 1e3
end
echo "output_deviation_mv = $&worst_mv"
echo "output_departure_with_edges_mv = $&kick_mv"
echo "failed_measures = $&failed"
.endc

.end

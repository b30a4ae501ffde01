soaquad handover: one MSB cell and its driver, common node through the handover

* slow_cold models for runs by hand; sign-off supplies the corner's own
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.param vdd=1.08

.include ../cells/soaquad_bias.spice
.include ../cells/soaquad_array.spice
.include ../cells/soaquad_driver.spice
.include ../cells/soaquad_load.spice
.option reltol=1e-4

* decoder output delay after the rising clk edge (50 % to 50 %)
.param tdec=0.3n
.csparam vdd={vdd}

vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
iiref vdda vbn 10u

xbias vbn vbc vdda 0 soaquad_bias
xload out_p out_n vdda 0 soaquad_load
cnextp out_p 0 0.5p
cnextn out_n 0 0.5p

* array, MSB cell 11 switched, every other cell holding bn through a driver's resistance
xarray out_p out_n vbn vbc
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11
+ g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23
+ g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35
+ g36 g37 g38 g39 g40 g41 g42 g43 gate_bn gate_bp gate_an gate_ap
+ 0 soaquad_array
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

* clk rises at 5 ns + k 10 ns and falls 5 ns later
vclk clk_source 0 pulse(0 {vdd} 4.975n 50p 50p 4.95n 10n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 3n 0 3.05n {vdd})
rrst rst_source rst_n 50

* quad code, data 1 1 0 0 0 1 1 0 from the reset code (bn)
Vap ap_source 0 PWL(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 65n 0 65.05n {vdd} 75n {vdd} 75.05n 0) td={tdec-25p}
Van an_source 0 PWL(0 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0 45n 0 45.05n {vdd} 55n {vdd} 55.05n 0) td={tdec-25p}
Vbp bp_source 0 PWL(0 0 15n 0 15.05n {vdd} 25n {vdd} 25.05n 0 55n 0 55.05n {vdd} 65n {vdd} 65.05n 0) td={tdec-25p}
Vbn_ctl bn_source 0 PWL(0 {vdd} 5n {vdd} 5.05n 0 35n 0 35.05n {vdd} 45n {vdd} 45.05n 0 75n 0 75.05n {vdd}) td={tdec-25p}
Rap ap_source ctl_ap 50
Ran an_source ctl_an 50
Rbp bp_source ctl_bp 50
Rbn_ctl bn_source ctl_bn 50

xdriver clk rst_n ctl_ap ctl_an ctl_bp ctl_bn gate_ap gate_an gate_bp gate_bn vddd 0 soaquad_driver

.control
save clk xarray.com11 out_p out_n vbn gate_ap gate_an gate_bp gate_bn
let v50 = 0.5*vdd

op
let vbn_op = v(vbn)
set vbn_op_text = "$&vbn_op"
let cm_op = v(xarray.com11)
echo "op_common_v = $&cm_op"

tran 2p 85n

let failed = 0
let clk_fall = -1
meas tran clk_fall when v(clk)=$&v50 fall=1
if clk_fall lt 0
  let failed = failed + 1
end

* settled level just before each handover
let cm_settled = 10
foreach edge 20 30 40 50 60 70 80
  let t_start = $edge*1n - 1.5n
  let t_stop = $edge*1n - 0.1n
  let level = -1
  meas tran level avg v(xarray.com11) from=$&t_start to=$&t_stop
  if level lt 0
    let failed = failed + 1
  end
  let cm_settled = (level lt cm_settled)*level + (level ge cm_settled)*cm_settled
end

let cm_min = -1
meas tran cm_min min v(xarray.com11) from=9.5n to=85n
if cm_min lt 0
  let failed = failed + 1
end

* output crossings at the four data flips (10, 30, 60, 80 ns)
* the other cells hold their current on out_n, so out_p is timed at its midpoint
let vp_one = -1
let vp_zero = -1
meas tran vp_one avg v(out_p) from=18.5n to=19.9n
meas tran vp_zero avg v(out_p) from=38.5n to=39.9n
if vp_one lt 0
  let failed = failed + 1
end
if vp_zero lt 0
  let failed = failed + 1
end
let vmid = (vp_one + vp_zero)/2
let delay_min = 1
let delay_max = 0
foreach n 1 2 3 4
  let t_cross = -1
  meas tran t_cross when v(out_p)=$&vmid cross=$n
  if t_cross lt 0
    let failed = failed + 1
  end
  let delay = t_cross - clk_fall - floor((t_cross - clk_fall)/10n)*10n
  let delay_min = (delay lt delay_min)*delay + (delay ge delay_min)*delay_min
  let delay_max = (delay gt delay_max)*delay + (delay le delay_max)*delay_max
end

let vbn_end = -1
meas tran vbn_end find v(vbn) at=84n
let vbn_drift_mv = (vbn_end - $vbn_op_text)*1e3
let cm_drop_mv = (cm_settled - cm_min)*1e3
let delay_min_ps = delay_min*1e12
let delay_max_ps = delay_max*1e12
echo "cm_settled_v = $&cm_settled"
echo "cm_min_v = $&cm_min"
echo "cm_drop_mv = $&cm_drop_mv"
echo "clk_to_output_min_ps = $&delay_min_ps"
echo "clk_to_output_max_ps = $&delay_max_ps"
echo "vbn_drift_mv = $&vbn_drift_mv"
echo "failed_measures = $&failed"
.endc

.end

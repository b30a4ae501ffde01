soaquad handover: cells 0, 4 and 11 with their drivers, common node and margins through the handover

* slow_cold models for runs by hand; sign-off supplies the corner's own
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
* The supply vdd comes from signoff at each corner: a .param vdd here would follow
* signoff's header and override it.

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

xbias vbn vbc vdda 0 vss_sense soaquad_bias
xload out_p out_n vdda 0 soaquad_load
cnextp out_p 0 0.5p
cnextn out_n 0 0.5p

* array, cells 0, 4 and 11 switched, every other cell holding bn through a driver's resistance
xarray out_p out_n vbn vbc
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11
+ g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23
+ g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35
+ g36 g37 g38 g39 g40 g41 g42 g43 g44 g45 g46 g47
+ 0 vss_sense soaquad_array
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

* Vdsat references
* A unit and its cascode at the array's bias, so the margins need no device
* inside the array, whose devices are renamed in the extracted netlist.
xrep_src rep_s vbn 0 0 sg13_lv_nmos w=8u l=4u ng=2
xrep_cas rep_d vbc rep_s 0 sg13_lv_nmos w=2u l=0.5u ng=2
vrep_d vdda rep_d 0

* clk rises at 5 ns + k 10 ns and falls 5 ns later
vclk clk_source 0 pulse(0 {vdd} 4.975n 50p 50p 4.95n 10n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 3n 0 3.05n {vdd})
rrst rst_source rst_n 50

* quad code, data 1 1 0 0 0 1 1 0 from the reset code (bn)
vap ap_source 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 65n 0 65.05n {vdd} 75n {vdd} 75.05n 0) td={tdec-25p}
van an_source 0 pwl(0 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0 45n 0 45.05n {vdd} 55n {vdd} 55.05n 0) td={tdec-25p}
vbp bp_source 0 pwl(0 0 15n 0 15.05n {vdd} 25n {vdd} 25.05n 0 55n 0 55.05n {vdd} 65n {vdd} 65.05n 0) td={tdec-25p}
vbn_ctl bn_source 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 35n 0 35.05n {vdd} 45n {vdd} 45.05n 0 75n 0 75.05n {vdd}) td={tdec-25p}

* one decoder output resistance and wire for each driver input
rap0 ap_source ctl_ap0 1k
ran0 an_source ctl_an0 1k
rbp0 bp_source ctl_bp0 1k
rbn0 bn_source ctl_bn0 1k
rap4 ap_source ctl_ap4 1k
ran4 an_source ctl_an4 1k
rbp4 bp_source ctl_bp4 1k
rbn4 bn_source ctl_bn4 1k
rap11 ap_source ctl_ap11 1k
ran11 an_source ctl_an11 1k
rbp11 bp_source ctl_bp11 1k
rbn11 bn_source ctl_bn11 1k

xdrv0 clk rst_n ctl_ap0 ctl_an0 ctl_bp0 ctl_bn0 g3 g2 g1 g0 vddd 0 soaquad_driver
xdrv4 clk rst_n ctl_ap4 ctl_an4 ctl_bp4 ctl_bn4 g19 g18 g17 g16 vddd 0 soaquad_driver
xdrv11 clk rst_n ctl_ap11 ctl_an11 ctl_bp11 ctl_bn11 g47 g46 g45 g44 vddd 0 soaquad_driver

.control
save clk out_p out_n vbn g0 g1 g2 g3 g16 g17 g18 g19 g44 g45 g46 g47
save xarray.com0 xarray.src0 xarray.com4 xarray.src4 xarray.com11 xarray.src11
let v50 = 0.5*vdd
let failed = 0

op
let vbn_op = v(vbn)
set vbn_op_text = "$&vbn_op"
let vdsat_src = @n.xrep_src.nsg13_lv_nmos[vdss]
let vdsat_cas = @n.xrep_cas.nsg13_lv_nmos[vdss]
set vdsat_src_text = "$&vdsat_src"
set vdsat_cas_text = "$&vdsat_cas"
foreach k 0 4 11
  let level = v(xarray.com$k)
  echo "op_common_v_cell$k = $&level"
end

tran 2p 85n

let clk_fall = -1
meas tran clk_fall when v(clk)=$&v50 fall=1
if clk_fall lt 0
  let failed = failed + 1
end

* lowest common node and margins of each switched cell
let common_min = 1e6
let cascode_margin_min = 1e6
let source_margin_min = 1e6
foreach k 0 4 11
  let cm_settled = 10
  foreach edge 20 30 40 50 60 70 80
    let t_start = $edge*1n - 1.5n
    let t_stop = $edge*1n - 0.1n
    let level = -1
    meas tran level avg v(xarray.com$k) from=$&t_start to=$&t_stop
    if level lt 0
      let failed = failed + 1
    end
    let cm_settled = (level lt cm_settled)*level + (level ge cm_settled)*cm_settled
  end
  let cm_min = -1
  let cascode_vds_min = -1
  let source_vds_min = -1
  meas tran cm_min min v(xarray.com$k) from=9.5n to=85n
  let cascode_vds = v(xarray.com$k) - v(xarray.src$k)
  meas tran cascode_vds_min min cascode_vds from=9.5n to=85n
  meas tran source_vds_min min v(xarray.src$k) from=9.5n to=85n
  if (cm_min lt 0) or (cascode_vds_min lt 0) or (source_vds_min lt 0)
    let failed = failed + 1
  end
  let cascode_margin_mv = (cascode_vds_min - $vdsat_cas_text)*1e3
  let source_margin_mv = (source_vds_min - $vdsat_src_text)*1e3
  let cm_drop_mv = (cm_settled - cm_min)*1e3
  echo "common_settled_v_cell$k = $&cm_settled"
  echo "common_min_v_cell$k = $&cm_min"
  echo "common_drop_mv_cell$k = $&cm_drop_mv"
  echo "cascode_margin_mv_cell$k = $&cascode_margin_mv"
  echo "source_margin_mv_cell$k = $&source_margin_mv"
  let common_min = (cm_min lt common_min)*cm_min + (cm_min ge common_min)*common_min
  let cascode_margin_min = (cascode_margin_mv lt cascode_margin_min)*cascode_margin_mv + (cascode_margin_mv ge cascode_margin_min)*cascode_margin_min
  let source_margin_min = (source_margin_mv lt source_margin_min)*source_margin_mv + (source_margin_mv ge source_margin_min)*source_margin_min
end

* clock to gate of the three cells, edge by edge
* Every cell gets the same code, so the same gate edge of two cells differs
* only by the driver's load and the cell's own switch and dummy.
let rise_spread = 0
let fall_spread = 0
let rise_delay_max = 0
let fall_delay_max = 0
foreach gate 0 1 2 3
  foreach n 1 2
    let rise_low = 1
    let rise_high = 0
    let fall_low = 1
    let fall_high = 0
    foreach base 0 16 44
      let t_rise = -1
      let t_fall = -1
      let node = $base + $gate
      set gate_node = g$&node
      meas tran t_rise when v($gate_node)=$&v50 rise=$n
      meas tran t_fall when v($gate_node)=$&v50 fall=$n
      if (t_rise lt 0) or (t_fall lt 0)
        let failed = failed + 1
      end
      let d_rise = t_rise - clk_fall - floor((t_rise - clk_fall)/10n)*10n
      let d_fall = t_fall - clk_fall - floor((t_fall - clk_fall)/10n)*10n
      let rise_low = (d_rise lt rise_low)*d_rise + (d_rise ge rise_low)*rise_low
      let rise_high = (d_rise gt rise_high)*d_rise + (d_rise le rise_high)*rise_high
      let fall_low = (d_fall lt fall_low)*d_fall + (d_fall ge fall_low)*fall_low
      let fall_high = (d_fall gt fall_high)*d_fall + (d_fall le fall_high)*fall_high
    end
    let rise_spread = ((rise_high - rise_low) gt rise_spread)*(rise_high - rise_low) + ((rise_high - rise_low) le rise_spread)*rise_spread
    let fall_spread = ((fall_high - fall_low) gt fall_spread)*(fall_high - fall_low) + ((fall_high - fall_low) le fall_spread)*fall_spread
    let rise_delay_max = (rise_high gt rise_delay_max)*rise_high + (rise_high le rise_delay_max)*rise_delay_max
    let fall_delay_max = (fall_high gt fall_delay_max)*fall_high + (fall_high le fall_delay_max)*fall_delay_max
  end
end

let vbn_end = -1
meas tran vbn_end find v(vbn) at=84n
let vbn_drift_mv = (vbn_end - $vbn_op_text)*1e3
let rise_spread_ps = rise_spread*1e12
let fall_spread_ps = fall_spread*1e12
let rise_delay_max_ps = rise_delay_max*1e12
let fall_delay_max_ps = fall_delay_max*1e12
let vdsat_src_mv = $vdsat_src_text*1e3
let vdsat_cas_mv = $vdsat_cas_text*1e3
echo "vdsat_source_mv = $&vdsat_src_mv"
echo "vdsat_cascode_mv = $&vdsat_cas_mv"
echo "common_min_v = $&common_min"
echo "cascode_margin_min_mv = $&cascode_margin_min"
echo "source_margin_min_mv = $&source_margin_min"
echo "clk_to_gate_rise_max_ps = $&rise_delay_max_ps"
echo "clk_to_gate_fall_max_ps = $&fall_delay_max_ps"
echo "cell_skew_rise_ps = $&rise_spread_ps"
echo "cell_skew_fall_ps = $&fall_spread_ps"
echo "vbn_drift_mv = $&vbn_drift_mv"
echo "failed_measures = $&failed"
.endc

.end

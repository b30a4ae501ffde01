soaquad core skew: clock to the 48 gates of the drawn core, the same code in every cell

* typical models for runs by hand; sign-off supplies the corner's own
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
* The supply vdd comes from signoff at each corner: a .param vdd here would follow
* signoff's header and override it.

.include ../cells/soaquad_bias.spice
.include ../cells/soaquad_array.spice
.include ../cells/soaquad_driver.spice
.include ../cells/soaquad_load.spice
.include ../cells/soaquad.spice
.option reltol=1e-4

.param tdec=0.3n
.csparam vdd={vdd}

vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
iiref vdda iref 10u
cnextp out_p 0 0.5p
cnextn out_n 0 0.5p

* clk rises at 5 ns + k 10 ns and falls 5 ns later; reset released before the first edge
vclk clk_source 0 pulse(0 {vdd} 4.975n 50p 50p 4.95n 10n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 3n 0 3.05n {vdd})
rrst rst_source rst_n 50

* quad code, data 1 1 0 0 from the reset code (bn): by the fourth falling edge every gate has
* risen and fallen once
vap ap_source 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0) td={tdec-25p}
van an_source 0 pwl(0 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0) td={tdec-25p}
vbp bp_source 0 pwl(0 0 15n 0 15.05n {vdd} 25n {vdd} 25.05n 0) td={tdec-25p}
vbn_ctl bn_source 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 35n 0 35.05n {vdd}) td={tdec-25p}

* one decoder output resistance for each driver input
rap0 ap_source ctl3 1k
ran0 an_source ctl2 1k
rbp0 bp_source ctl1 1k
rbn0 bn_source ctl0 1k
rap1 ap_source ctl7 1k
ran1 an_source ctl6 1k
rbp1 bp_source ctl5 1k
rbn1 bn_source ctl4 1k
rap2 ap_source ctl11 1k
ran2 an_source ctl10 1k
rbp2 bp_source ctl9 1k
rbn2 bn_source ctl8 1k
rap3 ap_source ctl15 1k
ran3 an_source ctl14 1k
rbp3 bp_source ctl13 1k
rbn3 bn_source ctl12 1k
rap4 ap_source ctl19 1k
ran4 an_source ctl18 1k
rbp4 bp_source ctl17 1k
rbn4 bn_source ctl16 1k
rap5 ap_source ctl23 1k
ran5 an_source ctl22 1k
rbp5 bp_source ctl21 1k
rbn5 bn_source ctl20 1k
rap6 ap_source ctl27 1k
ran6 an_source ctl26 1k
rbp6 bp_source ctl25 1k
rbn6 bn_source ctl24 1k
rap7 ap_source ctl31 1k
ran7 an_source ctl30 1k
rbp7 bp_source ctl29 1k
rbn7 bn_source ctl28 1k
rap8 ap_source ctl35 1k
ran8 an_source ctl34 1k
rbp8 bp_source ctl33 1k
rbn8 bn_source ctl32 1k
rap9 ap_source ctl39 1k
ran9 an_source ctl38 1k
rbp9 bp_source ctl37 1k
rbn9 bn_source ctl36 1k
rap10 ap_source ctl43 1k
ran10 an_source ctl42 1k
rbp10 bp_source ctl41 1k
rbn10 bn_source ctl40 1k
rap11 ap_source ctl47 1k
ran11 an_source ctl46 1k
rbp11 bp_source ctl45 1k
rbn11 bn_source ctl44 1k

xdut clk rst_n
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11
+ ctl12 ctl13 ctl14 ctl15 ctl16 ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23
+ ctl24 ctl25 ctl26 ctl27 ctl28 ctl29 ctl30 ctl31 ctl32 ctl33 ctl34 ctl35
+ ctl36 ctl37 ctl38 ctl39 ctl40 ctl41 ctl42 ctl43 ctl44 ctl45 ctl46 ctl47
+ iref out_p out_n vdda vddd 0 soaquad_core

.control
save clk
save xdut.gate0 xdut.gate1 xdut.gate2 xdut.gate3 xdut.gate4 xdut.gate5 xdut.gate6 xdut.gate7 xdut.gate8 xdut.gate9 xdut.gate10 xdut.gate11
save xdut.gate12 xdut.gate13 xdut.gate14 xdut.gate15 xdut.gate16 xdut.gate17 xdut.gate18 xdut.gate19 xdut.gate20 xdut.gate21 xdut.gate22 xdut.gate23
save xdut.gate24 xdut.gate25 xdut.gate26 xdut.gate27 xdut.gate28 xdut.gate29 xdut.gate30 xdut.gate31 xdut.gate32 xdut.gate33 xdut.gate34 xdut.gate35
save xdut.gate36 xdut.gate37 xdut.gate38 xdut.gate39 xdut.gate40 xdut.gate41 xdut.gate42 xdut.gate43 xdut.gate44 xdut.gate45 xdut.gate46 xdut.gate47
let v50 = 0.5*vdd
let failed = 0
* The step limit is given, since ngspice otherwise caps the step at the print step.
tran 5p 42n 0 100p

* the same gate of every cell switches at the same edge, so the spread over cells is the skew
let rise_spread = 0
let fall_spread = 0
foreach gate 0 1 2 3
  let rise_low = 1
  let rise_high = 0
  let fall_low = 1
  let fall_high = 0
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11
    let t_rise = -1
    let t_fall = -1
    let node = 4*$cell + $gate
    set gate_node = xdut.gate$&node
    meas tran t_rise when v($gate_node)=$&v50 rise=1
    meas tran t_fall when v($gate_node)=$&v50 fall=1
    if (t_rise lt 0) or (t_fall lt 0)
      let failed = failed + 1
    end
    let rise_low = (t_rise lt rise_low)*t_rise + (t_rise ge rise_low)*rise_low
    let rise_high = (t_rise gt rise_high)*t_rise + (t_rise le rise_high)*rise_high
    let fall_low = (t_fall lt fall_low)*t_fall + (t_fall ge fall_low)*fall_low
    let fall_high = (t_fall gt fall_high)*t_fall + (t_fall le fall_high)*fall_high
  end
  let rise_spread = ((rise_high - rise_low) gt rise_spread)*(rise_high - rise_low) + ((rise_high - rise_low) le rise_spread)*rise_spread
  let fall_spread = ((fall_high - fall_low) gt fall_spread)*(fall_high - fall_low) + ((fall_high - fall_low) le fall_spread)*fall_spread
end

echo "failed_measures = $&failed"
* A lost edge leaves the skew unprinted, so the row fails rather than reading a stale value.
if failed eq 0
  let rise_ps = rise_spread*1e12
  let fall_ps = fall_spread*1e12
  let worst_ps = (rise_ps gt fall_ps)*rise_ps + (rise_ps le fall_ps)*fall_ps
  echo "cell_skew_rise_ps = $&rise_ps"
  echo "cell_skew_fall_ps = $&fall_ps"
  echo "cell_skew_ps = $&worst_ps"
end
.endc

.end

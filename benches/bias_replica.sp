soaquad bias replica: one unit with its cascode and switch shares on the bias, its current against iref / 2.5

* typical models for runs by hand; sign-off supplies the corner's own
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
* The supply vdd comes from signoff at each corner: a .param vdd here would follow
* signoff's header and override it.
.include ../cells/soaquad_bias.spice

* supplies and reference
* The sense line is the array's vss at its centroid, which carries no current here.
vvdda vdda 0 {vdd}
iiref vdda vbn 10u
xbias vbn vbc vdda 0 0 soaquad_bias

* one unit as in cell 0 of the array, its switch on, the output at its mid-scale level
* Each output carries half of the 1.02 mA full scale at mid-scale, 0.1275 V below vdda.
xsrc src vbn 0 0 sg13_lv_nmos w=8u l=4u ng=2
xcas com vbc src 0 sg13_lv_nmos w=2u l=0.5u ng=2
xswitch drain vdda com 0 sg13_lv_nmos w=1.25u l=0.13u ng=1
vout out 0 {vdd - 0.1275}
vmeas out drain 0

.control
op
let unit = i(vmeas)
let error = 100 * (unit / 4u - 1)
let unit_ua = unit * 1e6
let vbn_v = v(vbn)
let vbc_v = v(vbc)
let source_v = v(src)
echo "unit_ua = $&unit_ua"
echo "unit_error_pct = $&error"
echo "vbn_v = $&vbn_v"
echo "vbc_v = $&vbc_v"
echo "source_v = $&source_v"
.endc

.end

soaquad load match: both loads at the mid-scale current of 0.51 mA, resistance of each and their ratio

* typical models for runs by hand; sign-off supplies the corner's own
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
* The supply vdd comes from signoff at each corner: a .param vdd here would follow
* signoff's header and override it.
.include ../cells/soaquad_load.spice

vvdda vdda 0 {vdd}
xload out_p out_n vdda 0 soaquad_load
iloadp out_p 0 0.51m
iloadn out_n 0 0.51m

.control
op
let r_p = (v(vdda) - v(out_p)) / 0.51m
let r_n = (v(vdda) - v(out_n)) / 0.51m
let mismatch = 100 * abs(r_p / r_n - 1)
echo "r_p_ohm = $&r_p"
echo "r_n_ohm = $&r_n"
echo "mismatch_pct = $&mismatch"
.endc

.end

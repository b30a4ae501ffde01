soaquad glitch: whole DAC, full-scale step, 0x7F to 0x80, held 0x80 and 0x80 to 0x81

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
.include whole_dac.inc
.include stimulus/glitch.inc

.save v(out_p) v(out_n) v(iref)
* areas of a fraction of a pV s, so a tight reltol and 100 ps steps at most
* (at slow_cold 100 ps moved no area by 0.0001 pV s from 50 ps, for 0.88 of the CPU)
.option reltol=1e-4
.tran 5p 225n 0 100p

.control
run
let vdiff = v(out_n) - v(out_p)
let vbn = v(iref)
set wr_singlescale
set wr_vecnames
wrdata glitch.dat vdiff vbn
quit
.endc

.end

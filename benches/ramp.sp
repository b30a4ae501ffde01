soaquad ramp: whole DAC, codes 0 to 255 at 100 MS/s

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
.include stimulus/ramp.inc

.save v(out_p) v(out_n) v(iref)
* ngspice holds trtol at 1 while the decoder's XSPICE devices are present. xtrtol=7
* restores the default and takes a fifth off the run. xtrtol=50 stopped the typ ramp
* with a time step too small (Design failures, Ramp stopped at a looser time step).
.option xtrtol=7
* settled levels only, so the default reltol and 1 ns steps serve
.tran 10p 2.625u 0 1n

.control
run
let vdiff = v(out_n) - v(out_p)
let vbn = v(iref)
set wr_singlescale
set wr_vecnames
wrdata ramp.dat vdiff vbn
quit
.endc

.end

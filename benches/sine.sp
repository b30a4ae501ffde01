soaquad sine: whole DAC, 128-sample coherent sine in bin 7 at 100 MS/s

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
.include stimulus/sine.inc

.save v(out_p) v(out_n) v(iref) i(vvdda) i(vvddd)
* ngspice holds trtol at 1 while the decoder's XSPICE devices are present. xtrtol=7
* restores the default and takes a fifth off the run. The glitch deck stays at 1,
* because there xtrtol=7 moved the slow_cold area by 0.026 pV s.
.option xtrtol=7
.tran 10p 1.385u 0 250p

* power over the 128 recorded periods, from their first handover at 105 ns
.meas tran idda avg i(vvdda) from=105n to=1.385u
.meas tran iddd avg i(vvddd) from=105n to=1.385u
.meas tran power_mw param='-(idda + iddd)*vdd*1e3'

.control
run
let vdiff = v(out_n) - v(out_p)
let vbn = v(iref)
set wr_singlescale
set wr_vecnames
wrdata sine.dat vdiff vbn
quit
.endc

.end

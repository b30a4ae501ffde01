* Bin-7 sine through the whole DAC: 128 recorded periods after 8 warm-up codes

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


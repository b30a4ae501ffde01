* Each cell flipped alone in both handovers, whole DAC, for the behavioural model's glitch areas

.include whole_dac.inc
.include stimulus/model_steps.inc

.save v(out_p) v(out_n) v(iref)
* the same solver settings as the sine bench, whose record the model is compared with
.option xtrtol=7
.tran 10p 905n 0 250p

.control
run
let vdiff = v(out_n) - v(out_p)
let vbn = v(iref)
set wr_singlescale
set wr_vecnames
wrdata model_steps.dat vdiff vbn
quit
.endc

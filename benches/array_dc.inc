* DC harness of the array with its bias and loads: ammeters in the loads, each cell's gates
* at their rails behind a driver's output resistance. Needs vdd.

* tolerances
* The default reltol allows 1 uA on the 1 mA ammeter currents, a quarter LSB. At these
* settings a tenfold tighter run moved no figure by 0.0001 LSB. itl2 gives a sweep point
* more Newton steps before ngspice falls back to gmin stepping.
.options reltol=1e-5 abstol=1e-13 vntol=1e-8 itl2=200

* solver
* KLU with a pivot threshold of 1e-2 reads every figure of 20 slow_cold seeds within
* 3e-5 LSB of the default solver and takes about 30 % less CPU, mostly because fewer sweep
* points fall back to gmin or source stepping. Without the threshold one slow_cold seed
* found no operating point with KLU in an earlier run.
.option klu pivrel=1e-2

* supplies and reference
vvdda vdda 0 {vdd}
iiref vdda vbn 10u

xbias vbn vbc vdda 0 vss_sense soaquad_bias
xarray out_p out_n vbn vbc
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11
+ g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23
+ g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35
+ g36 g37 g38 g39 g40 g41 g42 g43 g44 g45 g46 g47
+ 0 vss_sense soaquad_array
xload load_p load_n vdda 0 soaquad_load

* ammeters between loads and array, next stage on each output
vmeasp load_p out_p 0
vmeasn load_n out_n 0
cnextp out_p 0 0.5p
cnextn out_n 0 0.5p

* switch gates of one cell
* A static driver holds a rail in DC, so each gate sits at its rail behind a driver's
* output resistance. The active pair's p gate carries the bit and its n gate the inverse,
* and the other pair's gates sit at 0 V. pair is 0 for pair B active, 1 for pair A.
.subckt sweep_gates bit pair ap an bp bn
bap dap 0 v={vdd}*v(bit)*v(pair)
ban dan 0 v={vdd}*(1-v(bit))*v(pair)
bbp dbp 0 v={vdd}*v(bit)*(1-v(pair))
bbn dbn 0 v={vdd}*(1-v(bit))*(1-v(pair))
rap dap ap 500
ran dan an 500
rbp dbp bp 500
rbn dbn bn 500
.ends sweep_gates


soaquad linearity: DC sweep of all 256 codes, array with its bias and loads

* typical models for runs by hand; sign-off supplies the corner's own
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.include ../cells/soaquad_bias.spice
.include ../cells/soaquad_array.spice
.include ../cells/soaquad_load.spice

* supplies and reference
vvdda vdda 0 {vdd}
iiref vdda vbn 10u

xbias vbn vbc vdda 0 soaquad_bias
xarray out_p out_n vbn vbc
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11
+ g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23
+ g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35
+ g36 g37 g38 g39 g40 g41 g42 g43 g44 g45 g46 g47
+ 0 soaquad_array
xload load_p load_n vdda 0 soaquad_load

* ammeters between loads and array, next stage on each output
vmeasp load_p out_p 0
vmeasn load_n out_n 0
cnextp out_p 0 0.5p
cnextn out_n 0 0.5p

* code source and switch gates
* A static driver holds a rail in DC, so each gate sits at its rail behind a driver's
* output resistance. Pair B is the active pair: bp carries the bit and bn its inverse.
* smooth bit functions
* Each bit moves over the half code after its transition, so the sweep in quarter codes
* converges without gmin stepping, and every integer code sees its gates at the rails.
.func held(x, n) {floor((x+0.5)/n) - 2*floor((x+0.5)/(2*n))}
.func ramp(x, n) {min(1, ((x+0.5)/n - floor((x+0.5)/n))*n/0.5)}
.func bit(x, n) {held(x, n)*ramp(x, n) + (1-held(x, n))*(1-ramp(x, n))}
.func therm(x, k) {max(0, min(1, (x - 32*k + 0.5)/0.5))}
vcode code 0 0
bbit0 bit0 0 v=bit(v(code),1)
bbp0 drv1 0 v={vdd}*v(bit0)
bbn0 drv0 0 v={vdd}*(1-v(bit0))
rbp0 drv1 g1 500
rbn0 drv0 g0 500
rap0 0 g3 500
ran0 0 g2 500
bbit1 bit1 0 v=bit(v(code),2)
bbp1 drv5 0 v={vdd}*v(bit1)
bbn1 drv4 0 v={vdd}*(1-v(bit1))
rbp1 drv5 g5 500
rbn1 drv4 g4 500
rap1 0 g7 500
ran1 0 g6 500
bbit2 bit2 0 v=bit(v(code),4)
bbp2 drv9 0 v={vdd}*v(bit2)
bbn2 drv8 0 v={vdd}*(1-v(bit2))
rbp2 drv9 g9 500
rbn2 drv8 g8 500
rap2 0 g11 500
ran2 0 g10 500
bbit3 bit3 0 v=bit(v(code),8)
bbp3 drv13 0 v={vdd}*v(bit3)
bbn3 drv12 0 v={vdd}*(1-v(bit3))
rbp3 drv13 g13 500
rbn3 drv12 g12 500
rap3 0 g15 500
ran3 0 g14 500
bbit4 bit4 0 v=bit(v(code),16)
bbp4 drv17 0 v={vdd}*v(bit4)
bbn4 drv16 0 v={vdd}*(1-v(bit4))
rbp4 drv17 g17 500
rbn4 drv16 g16 500
rap4 0 g19 500
ran4 0 g18 500
bbit5 bit5 0 v=therm(v(code),1)
bbp5 drv21 0 v={vdd}*v(bit5)
bbn5 drv20 0 v={vdd}*(1-v(bit5))
rbp5 drv21 g21 500
rbn5 drv20 g20 500
rap5 0 g23 500
ran5 0 g22 500
bbit6 bit6 0 v=therm(v(code),2)
bbp6 drv25 0 v={vdd}*v(bit6)
bbn6 drv24 0 v={vdd}*(1-v(bit6))
rbp6 drv25 g25 500
rbn6 drv24 g24 500
rap6 0 g27 500
ran6 0 g26 500
bbit7 bit7 0 v=therm(v(code),3)
bbp7 drv29 0 v={vdd}*v(bit7)
bbn7 drv28 0 v={vdd}*(1-v(bit7))
rbp7 drv29 g29 500
rbn7 drv28 g28 500
rap7 0 g31 500
ran7 0 g30 500
bbit8 bit8 0 v=therm(v(code),4)
bbp8 drv33 0 v={vdd}*v(bit8)
bbn8 drv32 0 v={vdd}*(1-v(bit8))
rbp8 drv33 g33 500
rbn8 drv32 g32 500
rap8 0 g35 500
ran8 0 g34 500
bbit9 bit9 0 v=therm(v(code),5)
bbp9 drv37 0 v={vdd}*v(bit9)
bbn9 drv36 0 v={vdd}*(1-v(bit9))
rbp9 drv37 g37 500
rbn9 drv36 g36 500
rap9 0 g39 500
ran9 0 g38 500
bbit10 bit10 0 v=therm(v(code),6)
bbp10 drv41 0 v={vdd}*v(bit10)
bbn10 drv40 0 v={vdd}*(1-v(bit10))
rbp10 drv41 g41 500
rbn10 drv40 g40 500
rap10 0 g43 500
ran10 0 g42 500
bbit11 bit11 0 v=therm(v(code),7)
bbp11 drv45 0 v={vdd}*v(bit11)
bbn11 drv44 0 v={vdd}*(1-v(bit11))
rbp11 drv45 g45 500
rbn11 drv44 g44 500
rap11 0 g47 500
ran11 0 g46 500

.dc vcode 0 255 0.25

.control
run
let ip = i(vmeasp)
let in = i(vmeasn)
set wr_singlescale
set wr_vecnames
wrdata linearity.dat ip in
quit
.endc

.end

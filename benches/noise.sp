soaquad noise: output noise of the array with its bias and loads at mid-scale (code 128), small-signal estimate

* typical models for runs by hand; sign-off supplies the corner's own
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
* The supply vdd comes from signoff at each corner: a .param vdd here would follow
* signoff's header and override it.
.include ../cells/soaquad_bias.spice
.include ../cells/soaquad_array.spice
.include ../cells/soaquad_load.spice

.include array_dc.inc

* solver
* ngspice refuses .noise under KLU, which array_dc.inc selects for the sweeps. The later
* option line wins, so this deck runs on Sparse.
.option sparse

* code 128 through pair A: thermometer cells 5 to 8 on, every other cell off
vhigh high 0 1
vpair pair 0 1
xgates0 0 pair g3 g2 g1 g0 sweep_gates
xgates1 0 pair g7 g6 g5 g4 sweep_gates
xgates2 0 pair g11 g10 g9 g8 sweep_gates
xgates3 0 pair g15 g14 g13 g12 sweep_gates
xgates4 0 pair g19 g18 g17 g16 sweep_gates
xgates5 high pair g23 g22 g21 g20 sweep_gates
xgates6 high pair g27 g26 g25 g24 sweep_gates
xgates7 high pair g31 g30 g29 g28 sweep_gates
xgates8 high pair g35 g34 g33 g32 sweep_gates
xgates9 0 pair g39 g38 g37 g36 sweep_gates
xgates10 0 pair g43 g42 g41 g40 sweep_gates
xgates11 0 pair g47 g46 g45 g44 sweep_gates

* corner temperature in kelvin, for the loads' 4kTR
bkelvin kelvin 0 v=temper+273.15

.control
set num_threads=1
op
let boltzmann = 1.380649e-23
let kelvin = v(kelvin)
let load_ohm = (v(vdda) - v(load_p))/i(vmeasp) + (v(vdda) - v(load_n))/i(vmeasn)
let code_ma = i(vmeasp)*1e3
let ktr_own = sqrt(4*boltzmann*kelvin*load_ohm)
let ktr_nominal = sqrt(4*boltzmann*kelvin*2*250)

* The input source only scales the input-referred noise, which is not used.
alter @iiref[acmag]=1

* first Nyquist zone, integrated, and the loads' share
* The loads are summed from their noise components. ngspice's own total of an OSDI device
* reads about 15 % above the sum of its components, and only the components add up to
* onoise_total.
noise v(out_n, out_p) iiref dec 20 1k 50meg 1
let total = onoise_total
let loads = 0
let loads = loads + "onoise_total_n.xload.xloadp.nr1_body thermal noise"^2
let loads = loads + "onoise_total_n.xload.xloadp.nr1_body 1/f noise"^2
let loads = loads + "onoise_total_n.xload.xloadp.nr1_end 1 resistance thermal noise"^2
let loads = loads + "onoise_total_n.xload.xloadp.nr1_end 2 resistance thermal noise"^2
let loads = loads + "onoise_total_n.xload.xloadp.nr1_end 1 parasitic shot noise"^2
let loads = loads + "onoise_total_n.xload.xloadp.nr1_end 2 parasitic shot noise"^2
let loads = loads + "onoise_total_n.xload.xloadn.nr1_body thermal noise"^2
let loads = loads + "onoise_total_n.xload.xloadn.nr1_body 1/f noise"^2
let loads = loads + "onoise_total_n.xload.xloadn.nr1_end 1 resistance thermal noise"^2
let loads = loads + "onoise_total_n.xload.xloadn.nr1_end 2 resistance thermal noise"^2
let loads = loads + "onoise_total_n.xload.xloadn.nr1_end 1 parasitic shot noise"^2
let loads = loads + "onoise_total_n.xload.xloadn.nr1_end 2 parasitic shot noise"^2
let loads = sqrt(loads)

* densities up to 1 GHz
* dec 20 from 1 kHz puts points 60 and 80 exactly on 1 MHz and 10 MHz.
noise v(out_n, out_p) iiref dec 20 1k 1g 1
setplot noise3
let code_ma = op1.code_ma
let load_ohm = op1.load_ohm
let ktr_own = op1.ktr_own
let ktr_nominal = op1.ktr_nominal
let frequency_1mhz = frequency[60]
let frequency_10mhz = frequency[80]
let spot_1mhz = onoise_spectrum[60]
let spot_10mhz = onoise_spectrum[80]
let load_thermal = 0
let load_thermal = load_thermal + "onoise_n.xload.xloadp.nr1_body thermal noise"[60]^2
let load_thermal = load_thermal + "onoise_n.xload.xloadp.nr1_end 1 resistance thermal noise"[60]^2
let load_thermal = load_thermal + "onoise_n.xload.xloadp.nr1_end 2 resistance thermal noise"[60]^2
let load_thermal = load_thermal + "onoise_n.xload.xloadn.nr1_body thermal noise"[60]^2
let load_thermal = load_thermal + "onoise_n.xload.xloadn.nr1_end 1 resistance thermal noise"[60]^2
let load_thermal = load_thermal + "onoise_n.xload.xloadn.nr1_end 2 resistance thermal noise"[60]^2
let load_thermal = sqrt(load_thermal)

if abs(frequency_1mhz/1e6 - 1) > 1e-6 or abs(frequency_10mhz/1e7 - 1) > 1e-6
  echo "error: the sweep's points 60 and 80 are not 1 MHz and 10 MHz"
  quit 1
end
if code_ma < 0.45 or code_ma > 0.58
  echo "error: the current in out_p is not that of code 128"
  quit 1
end

* The loads give about half the noise, so a silent or mis-scaled rppd model stops the run.
if load_thermal < 0.8*ktr_own or load_thermal > 1.25*ktr_own
  echo "error: the loads' thermal noise at 1 MHz is not 4kTR of their own resistance"
  quit 1
end

let noise_uvrms = noise2.total*1e6
let noise_1mhz_nv = spot_1mhz*1e9
let noise_10mhz_nv = spot_10mhz*1e9
let load_uvrms = noise2.loads*1e6
let load_share_pct = 100*noise2.loads^2/noise2.total^2
let load_thermal_1mhz_nv = load_thermal*1e9
let ktr_own_nv = ktr_own*1e9
let ktr_nominal_nv = ktr_nominal*1e9
echo "code_ma = $&code_ma"
echo "load_ohm = $&load_ohm"
echo "noise_uvrms = $&noise_uvrms"
echo "noise_1mhz_nv = $&noise_1mhz_nv"
echo "noise_10mhz_nv = $&noise_10mhz_nv"
echo "load_uvrms = $&load_uvrms"
echo "load_share_pct = $&load_share_pct"
echo "load_thermal_1mhz_nv = $&load_thermal_1mhz_nv"
echo "ktr_own_nv = $&ktr_own_nv"
echo "ktr_nominal_nv = $&ktr_nominal_nv"
quit
.endc

.end

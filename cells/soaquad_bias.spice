* soaquad bias: low-voltage cascode mirror reference, vbn and vbc
.subckt soaquad_bias vbn vbc vdda vss

* reference leg
* iref enters at vbn, so the gate bus and the mirror's input are one node. A series
* resistor there would add a second pole to the mirror's loop.
* 5 fingers of the unit's 2 um x 8 um finger, so 10 uA here is 4 uA per unit
xref   ref_d vbn vss vss sg13_lv_nmos w=10u l=8u ng=5
* replica of a unit cascode at the same density, so ref_d sits at the units' Vds
xrefc  vbn vbc ref_d vss sg13_lv_nmos w=5u l=0.5u ng=5

* copy of iref for the cascode bias leg
* plain mirror, its Vds error only moves vbc by a few mV
xcopy  copy_d vbn vss vss sg13_lv_nmos w=10u l=8u ng=5
xpdiode copy_d copy_d vdda vdda sg13_lv_pmos w=4u l=2u ng=2
xpmirror vbc copy_d vdda vdda sg13_lv_pmos w=4u l=2u ng=2

* cascode bias, vbc = Vgs of a cascode replica plus 10 uA in 25 kohm
* the resistor sets the units' Vds near 0.25 V, above their 0.2 V knee at slow_cold
xcasdiode vbc vbc cas_s vss sg13_lv_nmos w=5u l=0.5u ng=5
xcasres cas_s vss vss rppd w=0.5u l=49u

* decoupling, MIM
* vbc takes the common-node kicks through every cascode's Cgs
xdecvbn vbn vss cap_cmim w=30u l=30u
xdecvbc vbc vss cap_cmim w=30u l=30u

.ends soaquad_bias

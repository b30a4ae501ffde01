* soaquad bias: low-voltage cascode mirror, vbn and vbc
.subckt soaquad_bias vbn vbc vdda vss vss_sense

* ground of the mirror
* xref, xcopy and the cascode resistor take vss_sense, the array's vss at its centroid, so the
* units copy iref against their own ground and not against the vss pin, which sits below
* them by the drop of the array's 1 mA on the vss metal. The three draw 30 uA from the
* sense line.

* reference leg
* iref enters at vbn, so the gate bus and the mirror's input are one node. A series
* resistor there would put a second pole into the mirror's loop.
xref  ref_d vbn vss_sense vss sg13_lv_nmos w=20u l=4u ng=5 ; 5 of the unit's 4u x 4u fingers, 10 uA is 4 uA a unit
xrefc vbn vbc ref_d vss sg13_lv_nmos w=5u l=0.5u ng=5     ; cascode replica at the units' density, ref_d at their Vds

* copy of iref for the cascode bias leg
xcopy    copy_d vbn vss_sense vss sg13_lv_nmos w=20u l=4u ng=5 ; plain copy, its Vds error moves vbc by a few mV
xpdiode  copy_d copy_d vdda vdda sg13_lv_pmos w=4u l=2u ng=2   ; long, for a 1:1 copy at 10 uA
xpmirror vbc copy_d vdda vdda sg13_lv_pmos w=4u l=2u ng=2      ; same as the diode

* cascode gate, Vgs of a cascode replica over 10 uA in 24 kohm
* The resistor puts the units' Vds near 0.26 V, 70 mV above their Vdsat at ff and 85 C with
* the resistor bcs, and leaves the LSB cascode 85 mV above its Vdsat at slow_cold.
xcasdiode vbc vbc cas_s vss sg13_lv_nmos w=5u l=0.5u ng=5   ; replica of the units' cascode density
xcasres   cas_s vss_sense vss rppd w=0.5u l=47u             ; 24 kohm, 0.26 V at 10 uA

* decoupling
xdecvbn vbn vss cap_cmim w=30u l=30u   ; 1.3 pF beside the 80 pF of the unit gates
xdecvbc vbc vss cap_cmim w=30u l=30u   ; 1.3 pF, vbc takes the common-node kicks through every cascode's Cgs

.ends soaquad_bias

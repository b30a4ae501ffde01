* first leaf, extracted
.subckt first in out vss
X0 out in vss vss sg13_lv_nmos w=1u l=0.13u
C0 in vss 2f
C1 out vss 3f
C2 in out
+ 1f
.ends first

* core, extracted
.subckt soaquad_core a b vss
X0 n a vss vss sg13_lv_nmos w=1u l=0.13u
C0 a vss 5q
C1 n vss 1e-14
C2 a n 1f
C3 b vss 0.5f
.ends soaquad_core

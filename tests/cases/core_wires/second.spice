* second leaf, extracted
.subckt second in out vss
C0 in vss 4e-15
.ends second

* two leaves in a row
.subckt soaquad_core a b vss
xfirst a n vss first
xsecond n b vss second
.ends soaquad_core

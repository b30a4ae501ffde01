* a unit finger with drain and source both on vss
.subckt soaquad_array out_p out_n vbn vbc vss vss_sense
X0 vss_n1 vbn_t1 vss_n2 vss sg13_lv_nmos w=4u l=4u pre_layout=0
.ends soaquad_array

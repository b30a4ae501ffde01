* the subcircuit never ends
.subckt soaquad_array out_p out_n vbn vbc vss vss_sense
X0 vss_n1 vbn_t1 src0 vss sg13_lv_nmos w=4u l=4u pre_layout=0

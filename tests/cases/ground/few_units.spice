* four unit fingers where the array has 510
.subckt soaquad_array out_p out_n vbn vbc vss vss_sense
X0 vss_n1 vbn_t1 src0 vss sg13_lv_nmos w=4u l=4u pre_layout=0
X1 src0 vbn_t2 vss_n2 vss sg13_lv_nmos w=4u l=4u pre_layout=0
X2 vss_n3 vbn_t3 src1 vss sg13_lv_nmos w=4u l=4u pre_layout=0
X3 src1 vbn_t4 vss_n4 vss sg13_lv_nmos w=4u l=4u pre_layout=0
R0 vss vss_n1 0.5
.ends soaquad_array

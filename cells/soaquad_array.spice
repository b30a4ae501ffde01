* soaquad array: unit sources, segment cascodes, quad switches and gate dummies
.subckt soaquad_array out_p out_n vbn vbc
+ gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7 gate8 gate9 gate10 gate11
+ gate12 gate13 gate14 gate15 gate16 gate17 gate18 gate19 gate20 gate21 gate22 gate23
+ gate24 gate25 gate26 gate27 gate28 gate29 gate30 gate31 gate32 gate33 gate34 gate35
+ gate36 gate37 gate38 gate39 gate40 gate41 gate42 gate43 gate44 gate45 gate46 gate47
+ vss vss_sense

* vss sense
* The sense line is drawn as a branch of the vss grid, so it is the same net as vss. LVS takes
* a ptap1 as a wire, which joins the two ports here; R only matters to a simulation of this
* schematic, and 1 mohm matches the tie that the extraction writes.
xsense vss_sense vss ptap1 R=1m w=0.78u l=0.78u

* cell 0, binary, 1 unit
xsrc0 src0 vbn vss vss sg13_lv_nmos w=8u l=4u ng=2 m=1   ; 32 um2 a unit, W/L 2 keeps Vdsat under 0.18 V hot
xcas0 com0 vbc src0 vss sg13_lv_nmos w=2u l=0.5u ng=2 m=1   ; short and wide, Vdsat near 0.11 V
xap0 out_p gate3 com0 vss sg13_lv_nmos w=1.25u l=0.13u ng=1   ; 1.25 um a unit, one current density in every cell
xan0 out_n gate2 com0 vss sg13_lv_nmos w=1.25u l=0.13u ng=1
xbp0 out_p gate1 com0 vss sg13_lv_nmos w=1.25u l=0.13u ng=1
xbn0 out_n gate0 com0 vss sg13_lv_nmos w=1.25u l=0.13u ng=1
xdumap0 vss gate3 vss vss sg13_lv_nmos w=28.5u l=0.13u ng=5   ; 0.74 of the missing width, an MSB gate's charge at mid swing, channel charge to ground
xduman0 vss gate2 vss vss sg13_lv_nmos w=28.5u l=0.13u ng=5
xdumbp0 vss gate1 vss vss sg13_lv_nmos w=28.5u l=0.13u ng=5
xdumbn0 vss gate0 vss vss sg13_lv_nmos w=28.5u l=0.13u ng=5

* cell 1, binary, 2 units
xsrc1 src1 vbn vss vss sg13_lv_nmos w=8u l=4u ng=2 m=2
xcas1 com1 vbc src1 vss sg13_lv_nmos w=2u l=0.5u ng=2 m=2
xap1 out_p gate7 com1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xan1 out_n gate6 com1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xbp1 out_p gate5 com1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xbn1 out_n gate4 com1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xdumap1 vss gate7 vss vss sg13_lv_nmos w=27.5u l=0.13u ng=5
xduman1 vss gate6 vss vss sg13_lv_nmos w=27.5u l=0.13u ng=5
xdumbp1 vss gate5 vss vss sg13_lv_nmos w=27.5u l=0.13u ng=5
xdumbn1 vss gate4 vss vss sg13_lv_nmos w=27.5u l=0.13u ng=5

* cell 2, binary, 4 units
xsrc2 src2 vbn vss vss sg13_lv_nmos w=8u l=4u ng=2 m=4
xcas2 com2 vbc src2 vss sg13_lv_nmos w=2u l=0.5u ng=2 m=4
xap2 out_p gate11 com2 vss sg13_lv_nmos w=5u l=0.13u ng=1
xan2 out_n gate10 com2 vss sg13_lv_nmos w=5u l=0.13u ng=1
xbp2 out_p gate9 com2 vss sg13_lv_nmos w=5u l=0.13u ng=1
xbn2 out_n gate8 com2 vss sg13_lv_nmos w=5u l=0.13u ng=1
xdumap2 vss gate11 vss vss sg13_lv_nmos w=25.5u l=0.13u ng=5
xduman2 vss gate10 vss vss sg13_lv_nmos w=25.5u l=0.13u ng=5
xdumbp2 vss gate9 vss vss sg13_lv_nmos w=25.5u l=0.13u ng=5
xdumbn2 vss gate8 vss vss sg13_lv_nmos w=25.5u l=0.13u ng=5

* cell 3, binary, 8 units
xsrc3 src3 vbn vss vss sg13_lv_nmos w=8u l=4u ng=2 m=8
xcas3 com3 vbc src3 vss sg13_lv_nmos w=2u l=0.5u ng=2 m=8
xap3 out_p gate15 com3 vss sg13_lv_nmos w=10u l=0.13u ng=2
xan3 out_n gate14 com3 vss sg13_lv_nmos w=10u l=0.13u ng=2
xbp3 out_p gate13 com3 vss sg13_lv_nmos w=10u l=0.13u ng=2
xbn3 out_n gate12 com3 vss sg13_lv_nmos w=10u l=0.13u ng=2
xdumap3 vss gate15 vss vss sg13_lv_nmos w=22u l=0.13u ng=4
xduman3 vss gate14 vss vss sg13_lv_nmos w=22u l=0.13u ng=4
xdumbp3 vss gate13 vss vss sg13_lv_nmos w=22u l=0.13u ng=4
xdumbn3 vss gate12 vss vss sg13_lv_nmos w=22u l=0.13u ng=4

* cell 4, binary, 16 units
xsrc4 src4 vbn vss vss sg13_lv_nmos w=8u l=4u ng=2 m=16
xcas4 com4 vbc src4 vss sg13_lv_nmos w=2u l=0.5u ng=2 m=16
xap4 out_p gate19 com4 vss sg13_lv_nmos w=20u l=0.13u ng=4
xan4 out_n gate18 com4 vss sg13_lv_nmos w=20u l=0.13u ng=4
xbp4 out_p gate17 com4 vss sg13_lv_nmos w=20u l=0.13u ng=4
xbn4 out_n gate16 com4 vss sg13_lv_nmos w=20u l=0.13u ng=4
xdumap4 vss gate19 vss vss sg13_lv_nmos w=15u l=0.13u ng=3
xduman4 vss gate18 vss vss sg13_lv_nmos w=15u l=0.13u ng=3
xdumbp4 vss gate17 vss vss sg13_lv_nmos w=15u l=0.13u ng=3
xdumbn4 vss gate16 vss vss sg13_lv_nmos w=15u l=0.13u ng=3

* cell 5, thermometer, 32 units
xsrc5 src5 vbn vss vss sg13_lv_nmos w=8u l=4u ng=2 m=32   ; one mismatch draw for the segment
xcas5 com5 vbc src5 vss sg13_lv_nmos w=2u l=0.5u ng=2 m=32
xap5 out_p gate23 com5 vss sg13_lv_nmos w=40u l=0.13u ng=8   ; 5 um fingers, 128 uA
xan5 out_n gate22 com5 vss sg13_lv_nmos w=40u l=0.13u ng=8
xbp5 out_p gate21 com5 vss sg13_lv_nmos w=40u l=0.13u ng=8
xbn5 out_n gate20 com5 vss sg13_lv_nmos w=40u l=0.13u ng=8

* cell 6, thermometer, 32 units
xsrc6 src6 vbn vss vss sg13_lv_nmos w=8u l=4u ng=2 m=32
xcas6 com6 vbc src6 vss sg13_lv_nmos w=2u l=0.5u ng=2 m=32
xap6 out_p gate27 com6 vss sg13_lv_nmos w=40u l=0.13u ng=8
xan6 out_n gate26 com6 vss sg13_lv_nmos w=40u l=0.13u ng=8
xbp6 out_p gate25 com6 vss sg13_lv_nmos w=40u l=0.13u ng=8
xbn6 out_n gate24 com6 vss sg13_lv_nmos w=40u l=0.13u ng=8

* cell 7, thermometer, 32 units
xsrc7 src7 vbn vss vss sg13_lv_nmos w=8u l=4u ng=2 m=32
xcas7 com7 vbc src7 vss sg13_lv_nmos w=2u l=0.5u ng=2 m=32
xap7 out_p gate31 com7 vss sg13_lv_nmos w=40u l=0.13u ng=8
xan7 out_n gate30 com7 vss sg13_lv_nmos w=40u l=0.13u ng=8
xbp7 out_p gate29 com7 vss sg13_lv_nmos w=40u l=0.13u ng=8
xbn7 out_n gate28 com7 vss sg13_lv_nmos w=40u l=0.13u ng=8

* cell 8, thermometer, 32 units
xsrc8 src8 vbn vss vss sg13_lv_nmos w=8u l=4u ng=2 m=32
xcas8 com8 vbc src8 vss sg13_lv_nmos w=2u l=0.5u ng=2 m=32
xap8 out_p gate35 com8 vss sg13_lv_nmos w=40u l=0.13u ng=8
xan8 out_n gate34 com8 vss sg13_lv_nmos w=40u l=0.13u ng=8
xbp8 out_p gate33 com8 vss sg13_lv_nmos w=40u l=0.13u ng=8
xbn8 out_n gate32 com8 vss sg13_lv_nmos w=40u l=0.13u ng=8

* cell 9, thermometer, 32 units
xsrc9 src9 vbn vss vss sg13_lv_nmos w=8u l=4u ng=2 m=32
xcas9 com9 vbc src9 vss sg13_lv_nmos w=2u l=0.5u ng=2 m=32
xap9 out_p gate39 com9 vss sg13_lv_nmos w=40u l=0.13u ng=8
xan9 out_n gate38 com9 vss sg13_lv_nmos w=40u l=0.13u ng=8
xbp9 out_p gate37 com9 vss sg13_lv_nmos w=40u l=0.13u ng=8
xbn9 out_n gate36 com9 vss sg13_lv_nmos w=40u l=0.13u ng=8

* cell 10, thermometer, 32 units
xsrc10 src10 vbn vss vss sg13_lv_nmos w=8u l=4u ng=2 m=32
xcas10 com10 vbc src10 vss sg13_lv_nmos w=2u l=0.5u ng=2 m=32
xap10 out_p gate43 com10 vss sg13_lv_nmos w=40u l=0.13u ng=8
xan10 out_n gate42 com10 vss sg13_lv_nmos w=40u l=0.13u ng=8
xbp10 out_p gate41 com10 vss sg13_lv_nmos w=40u l=0.13u ng=8
xbn10 out_n gate40 com10 vss sg13_lv_nmos w=40u l=0.13u ng=8

* cell 11, thermometer, 32 units
xsrc11 src11 vbn vss vss sg13_lv_nmos w=8u l=4u ng=2 m=32
xcas11 com11 vbc src11 vss sg13_lv_nmos w=2u l=0.5u ng=2 m=32
xap11 out_p gate47 com11 vss sg13_lv_nmos w=40u l=0.13u ng=8
xan11 out_n gate46 com11 vss sg13_lv_nmos w=40u l=0.13u ng=8
xbp11 out_p gate45 com11 vss sg13_lv_nmos w=40u l=0.13u ng=8
xbn11 out_n gate44 com11 vss sg13_lv_nmos w=40u l=0.13u ng=8

.ends soaquad_array

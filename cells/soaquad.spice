* soaquad core: bias, drivers, array and loads, as drawn by layout/soaquad_core.py
.subckt soaquad_core clk rst_n
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11
+ ctl12 ctl13 ctl14 ctl15 ctl16 ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23
+ ctl24 ctl25 ctl26 ctl27 ctl28 ctl29 ctl30 ctl31 ctl32 ctl33 ctl34 ctl35
+ ctl36 ctl37 ctl38 ctl39 ctl40 ctl41 ctl42 ctl43 ctl44 ctl45 ctl46 ctl47
+ iref out_p out_n vdda vddd vss

* bias, iref drives the vbn bus directly
xbias iref vbc vdda vss vss_sense soaquad_bias

* drivers, one a cell
xdrv0 clk rst_n ctl3 ctl2 ctl1 ctl0 gate3 gate2 gate1 gate0 vddd vss soaquad_driver
xdrv1 clk rst_n ctl7 ctl6 ctl5 ctl4 gate7 gate6 gate5 gate4 vddd vss soaquad_driver
xdrv2 clk rst_n ctl11 ctl10 ctl9 ctl8 gate11 gate10 gate9 gate8 vddd vss soaquad_driver
xdrv3 clk rst_n ctl15 ctl14 ctl13 ctl12 gate15 gate14 gate13 gate12 vddd vss soaquad_driver
xdrv4 clk rst_n ctl19 ctl18 ctl17 ctl16 gate19 gate18 gate17 gate16 vddd vss soaquad_driver
xdrv5 clk rst_n ctl23 ctl22 ctl21 ctl20 gate23 gate22 gate21 gate20 vddd vss soaquad_driver
xdrv6 clk rst_n ctl27 ctl26 ctl25 ctl24 gate27 gate26 gate25 gate24 vddd vss soaquad_driver
xdrv7 clk rst_n ctl31 ctl30 ctl29 ctl28 gate31 gate30 gate29 gate28 vddd vss soaquad_driver
xdrv8 clk rst_n ctl35 ctl34 ctl33 ctl32 gate35 gate34 gate33 gate32 vddd vss soaquad_driver
xdrv9 clk rst_n ctl39 ctl38 ctl37 ctl36 gate39 gate38 gate37 gate36 vddd vss soaquad_driver
xdrv10 clk rst_n ctl43 ctl42 ctl41 ctl40 gate43 gate42 gate41 gate40 vddd vss soaquad_driver
xdrv11 clk rst_n ctl47 ctl46 ctl45 ctl44 gate47 gate46 gate45 gate44 vddd vss soaquad_driver

xarray out_p out_n iref vbc
+ gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7 gate8 gate9 gate10 gate11
+ gate12 gate13 gate14 gate15 gate16 gate17 gate18 gate19 gate20 gate21 gate22 gate23
+ gate24 gate25 gate26 gate27 gate28 gate29 gate30 gate31 gate32 gate33 gate34 gate35
+ gate36 gate37 gate38 gate39 gate40 gate41 gate42 gate43 gate44 gate45 gate46 gate47
+ vss vss_sense soaquad_array
xload out_p out_n vdda vss soaquad_load

.ends soaquad_core

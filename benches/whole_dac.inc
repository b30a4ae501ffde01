* soaquad whole-DAC harness: supplies, clock, reset, data, decoder, DUT and next stage
* Needs vdd (signoff supplies it) and the 8 data sources vd0..vd7 (nodes d0_src..d7_src) of a stimulus file.

* KLU takes about a quarter off these transients.
.option klu

* supplies and reference
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
iiref vdda iref 10u

* clock through 50 ohm, rising at 10 ns + k T, falling at 15 ns + k T
vclk clk_src 0 pulse(0 {vdd} 9.975n 50p 50p 4.95n 10n)
rclk clk_src clk 50

* reset, low through the operating point, released between a rising and a falling edge
vrst rst_src 0 pwl(0 0 12.475n 0 12.525n {vdd})
rrst rst_src rst_n 50

* data through 50 ohm
rd0 d0_src d0 50
rd1 d1_src d1 50
rd2 d2_src d2 50
rd3 d3_src d3 50
rd4 d4_src d4 50
rd5 d5_src d5 50
rd6 d6_src d6 50
rd7 d7_src d7 50

.include decoder_cosim.inc

xdut clk rst_n
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11
+ ctl12 ctl13 ctl14 ctl15 ctl16 ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23
+ ctl24 ctl25 ctl26 ctl27 ctl28 ctl29 ctl30 ctl31 ctl32 ctl33 ctl34 ctl35
+ ctl36 ctl37 ctl38 ctl39 ctl40 ctl41 ctl42 ctl43 ctl44 ctl45 ctl46 ctl47
+ iref out_p out_n vdda vddd 0 soaquad_core

* wire loads of the drawn core, which its LVS schematic leaves out
.include core_wires.inc

* next stage on each output
cnextp out_p 0 0.5p
cnextn out_n 0 0.5p

* soaquad load: 250 ohm rppd from each output to vdda
.subckt soaquad_load out_p out_n vdda vss

* w=4u for 0.26 mA/um at full scale; l=3.58u gives 250 ohm with the kit's end resistance
xloadp vdda out_p vss rppd w=4u l=3.58u
xloadn vdda out_n vss rppd w=4u l=3.58u

.ends soaquad_load

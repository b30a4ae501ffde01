* soaquad core wire loads, written by layout/core_wires.py from build/extracted/soaquad_core.spice less the leaves' extractions
cwiref iref 0 11.81f
cwvbc xdut.vbc 0 20.37f
cwclk clk 0 49.11f
cwrst_n rst_n 0 61.95f
cwctl3 ctl3 0 3.13f
cwctl2 ctl2 0 3.20f
cwctl1 ctl1 0 3.20f
cwctl0 ctl0 0 3.08f
cwgate3 xdut.gate3 0 0.66f
cwgate2 xdut.gate2 0 0.64f
cwgate1 xdut.gate1 0 0.64f
cwgate0 xdut.gate0 0 0.62f
cwctl7 ctl7 0 3.25f
cwctl6 ctl6 0 3.33f
cwctl5 ctl5 0 3.33f
cwctl4 ctl4 0 3.19f
cwgate7 xdut.gate7 0 0.65f
cwgate6 xdut.gate6 0 0.64f
cwgate5 xdut.gate5 0 0.65f
cwgate4 xdut.gate4 0 0.62f
cwctl11 ctl11 0 3.36f
cwctl10 ctl10 0 3.44f
cwctl9 ctl9 0 3.44f
cwctl8 ctl8 0 3.33f
cwgate11 xdut.gate11 0 0.65f
cwgate10 xdut.gate10 0 0.64f
cwgate9 xdut.gate9 0 0.64f
cwgate8 xdut.gate8 0 0.62f
cwctl15 ctl15 0 3.31f
cwctl14 ctl14 0 3.43f
cwctl13 ctl13 0 3.43f
cwctl12 ctl12 0 3.32f
cwgate15 xdut.gate15 0 0.65f
cwgate14 xdut.gate14 0 0.64f
cwgate13 xdut.gate13 0 0.65f
cwgate12 xdut.gate12 0 0.63f
cwctl19 ctl19 0 3.46f
cwctl18 ctl18 0 3.53f
cwctl17 ctl17 0 3.53f
cwctl16 ctl16 0 3.40f
cwgate19 xdut.gate19 0 0.66f
cwgate18 xdut.gate18 0 0.66f
cwgate17 xdut.gate17 0 0.66f
cwgate16 xdut.gate16 0 0.62f
cwctl23 ctl23 0 3.37f
cwctl22 ctl22 0 3.45f
cwctl21 ctl21 0 3.45f
cwctl20 ctl20 0 3.34f
cwgate23 xdut.gate23 0 0.63f
cwgate22 xdut.gate22 0 0.63f
cwgate21 xdut.gate21 0 0.63f
cwgate20 xdut.gate20 0 0.60f
cwctl27 ctl27 0 3.38f
cwctl26 ctl26 0 3.36f
cwctl25 ctl25 0 3.34f
cwctl24 ctl24 0 3.21f
cwgate27 xdut.gate27 0 0.63f
cwgate26 xdut.gate26 0 0.63f
cwgate25 xdut.gate25 0 0.63f
cwgate24 xdut.gate24 0 0.60f
cwctl31 ctl31 0 3.38f
cwctl30 ctl30 0 3.46f
cwctl29 ctl29 0 3.46f
cwctl28 ctl28 0 3.32f
cwgate31 xdut.gate31 0 0.63f
cwgate30 xdut.gate30 0 0.63f
cwgate29 xdut.gate29 0 0.63f
cwgate28 xdut.gate28 0 0.60f
cwctl35 ctl35 0 3.48f
cwctl34 ctl34 0 3.55f
cwctl33 ctl33 0 3.55f
cwctl32 ctl32 0 3.44f
cwgate35 xdut.gate35 0 0.63f
cwgate34 xdut.gate34 0 0.63f
cwgate33 xdut.gate33 0 0.63f
cwgate32 xdut.gate32 0 0.60f
cwctl39 ctl39 0 3.31f
cwctl38 ctl38 0 3.35f
cwctl37 ctl37 0 3.33f
cwctl36 ctl36 0 3.21f
cwgate39 xdut.gate39 0 0.63f
cwgate38 xdut.gate38 0 0.63f
cwgate37 xdut.gate37 0 0.63f
cwgate36 xdut.gate36 0 0.60f
cwctl43 ctl43 0 3.38f
cwctl42 ctl42 0 3.46f
cwctl41 ctl41 0 3.46f
cwctl40 ctl40 0 3.32f
cwgate43 xdut.gate43 0 0.63f
cwgate42 xdut.gate42 0 0.63f
cwgate41 xdut.gate41 0 0.63f
cwgate40 xdut.gate40 0 0.60f
cwctl47 ctl47 0 3.25f
cwctl46 ctl46 0 3.33f
cwctl45 ctl45 0 3.33f
cwctl44 ctl44 0 3.21f
cwgate47 xdut.gate47 0 0.63f
cwgate46 xdut.gate46 0 0.63f
cwgate45 xdut.gate45 0 0.63f
cwgate44 xdut.gate44 0 0.66f
cwout_p out_p 0 5.40f
cwout_n out_n 0 4.05f

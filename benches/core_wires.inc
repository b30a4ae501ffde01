* soaquad core wire loads, written by layout/core_wires.py from build/extracted/soaquad_core.spice less the leaves' extractions
cwiref iref 0 11.81f
cwvbc xdut.vbc 0 20.37f
cwclk clk 0 49.32f
cwrst_n rst_n 0 62.08f
cwctl3 ctl3 0 3.13f
cwctl2 ctl2 0 3.21f
cwctl1 ctl1 0 3.21f
cwctl0 ctl0 0 3.10f
cwgate3 xdut.gate3 0 0.64f
cwgate2 xdut.gate2 0 0.64f
cwgate1 xdut.gate1 0 0.64f
cwgate0 xdut.gate0 0 0.62f
cwctl7 ctl7 0 3.26f
cwctl6 ctl6 0 3.34f
cwctl5 ctl5 0 3.35f
cwctl4 ctl4 0 3.21f
cwgate7 xdut.gate7 0 0.58f
cwgate6 xdut.gate6 0 0.63f
cwgate5 xdut.gate5 0 0.64f
cwgate4 xdut.gate4 0 0.62f
cwctl11 ctl11 0 3.38f
cwctl10 ctl10 0 3.45f
cwctl9 ctl9 0 3.45f
cwctl8 ctl8 0 3.35f
cwgate11 xdut.gate11 0 0.58f
cwgate10 xdut.gate10 0 0.63f
cwgate9 xdut.gate9 0 0.64f
cwgate8 xdut.gate8 0 0.62f
cwctl15 ctl15 0 3.33f
cwctl14 ctl14 0 3.44f
cwctl13 ctl13 0 3.44f
cwctl12 ctl12 0 3.34f
cwgate15 xdut.gate15 0 0.58f
cwgate14 xdut.gate14 0 0.63f
cwgate13 xdut.gate13 0 0.64f
cwgate12 xdut.gate12 0 0.62f
cwctl19 ctl19 0 3.48f
cwctl18 ctl18 0 3.54f
cwctl17 ctl17 0 3.55f
cwctl16 ctl16 0 3.42f
cwgate19 xdut.gate19 0 0.59f
cwgate18 xdut.gate18 0 0.65f
cwgate17 xdut.gate17 0 0.65f
cwgate16 xdut.gate16 0 0.62f
cwctl23 ctl23 0 3.39f
cwctl22 ctl22 0 3.46f
cwctl21 ctl21 0 3.46f
cwctl20 ctl20 0 3.36f
cwgate23 xdut.gate23 0 0.57f
cwgate22 xdut.gate22 0 0.62f
cwgate21 xdut.gate21 0 0.63f
cwgate20 xdut.gate20 0 0.60f
cwctl27 ctl27 0 3.40f
cwctl26 ctl26 0 3.37f
cwctl25 ctl25 0 3.36f
cwctl24 ctl24 0 3.23f
cwgate27 xdut.gate27 0 0.56f
cwgate26 xdut.gate26 0 0.62f
cwgate25 xdut.gate25 0 0.63f
cwgate24 xdut.gate24 0 0.60f
cwctl31 ctl31 0 3.40f
cwctl30 ctl30 0 3.47f
cwctl29 ctl29 0 3.48f
cwctl28 ctl28 0 3.35f
cwgate31 xdut.gate31 0 0.56f
cwgate30 xdut.gate30 0 0.62f
cwgate29 xdut.gate29 0 0.63f
cwgate28 xdut.gate28 0 0.60f
cwctl35 ctl35 0 3.50f
cwctl34 ctl34 0 3.56f
cwctl33 ctl33 0 3.57f
cwctl32 ctl32 0 3.46f
cwgate35 xdut.gate35 0 0.56f
cwgate34 xdut.gate34 0 0.62f
cwgate33 xdut.gate33 0 0.63f
cwgate32 xdut.gate32 0 0.60f
cwctl39 ctl39 0 3.32f
cwctl38 ctl38 0 3.36f
cwctl37 ctl37 0 3.35f
cwctl36 ctl36 0 3.23f
cwgate39 xdut.gate39 0 0.56f
cwgate38 xdut.gate38 0 0.62f
cwgate37 xdut.gate37 0 0.63f
cwgate36 xdut.gate36 0 0.60f
cwctl43 ctl43 0 3.39f
cwctl42 ctl42 0 3.47f
cwctl41 ctl41 0 3.48f
cwctl40 ctl40 0 3.34f
cwgate43 xdut.gate43 0 0.56f
cwgate42 xdut.gate42 0 0.62f
cwgate41 xdut.gate41 0 0.63f
cwgate40 xdut.gate40 0 0.60f
cwctl47 ctl47 0 3.26f
cwctl46 ctl46 0 3.34f
cwctl45 ctl45 0 3.34f
cwctl44 ctl44 0 3.23f
cwgate47 xdut.gate47 0 0.56f
cwgate46 xdut.gate46 0 0.62f
cwgate45 xdut.gate45 0 0.63f
cwgate44 xdut.gate44 0 0.65f
cwout_p out_p 0 5.40f
cwout_n out_n 0 4.05f

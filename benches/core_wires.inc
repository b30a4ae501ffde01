* soaquad core wire loads for the benches, estimates until layout/core_wires.py writes them from the core's extraction
* The clock runs as a balanced tree to the 12 drivers, so one lumped load stands for it.
cwclk clk 0 60f
cwrst rst_n 0 40f
cwctl0 ctl0 0 10f
cwctl1 ctl1 0 10f
cwctl2 ctl2 0 10f
cwctl3 ctl3 0 10f
cwctl4 ctl4 0 10f
cwctl5 ctl5 0 10f
cwctl6 ctl6 0 10f
cwctl7 ctl7 0 10f
cwctl8 ctl8 0 10f
cwctl9 ctl9 0 10f
cwctl10 ctl10 0 10f
cwctl11 ctl11 0 10f
cwctl12 ctl12 0 10f
cwctl13 ctl13 0 10f
cwctl14 ctl14 0 10f
cwctl15 ctl15 0 10f
cwctl16 ctl16 0 10f
cwctl17 ctl17 0 10f
cwctl18 ctl18 0 10f
cwctl19 ctl19 0 10f
cwctl20 ctl20 0 10f
cwctl21 ctl21 0 10f
cwctl22 ctl22 0 10f
cwctl23 ctl23 0 10f
cwctl24 ctl24 0 10f
cwctl25 ctl25 0 10f
cwctl26 ctl26 0 10f
cwctl27 ctl27 0 10f
cwctl28 ctl28 0 10f
cwctl29 ctl29 0 10f
cwctl30 ctl30 0 10f
cwctl31 ctl31 0 10f
cwctl32 ctl32 0 10f
cwctl33 ctl33 0 10f
cwctl34 ctl34 0 10f
cwctl35 ctl35 0 10f
cwctl36 ctl36 0 10f
cwctl37 ctl37 0 10f
cwctl38 ctl38 0 10f
cwctl39 ctl39 0 10f
cwctl40 ctl40 0 10f
cwctl41 ctl41 0 10f
cwctl42 ctl42 0 10f
cwctl43 ctl43 0 10f
cwctl44 ctl44 0 10f
cwctl45 ctl45 0 10f
cwctl46 ctl46 0 10f
cwctl47 ctl47 0 10f

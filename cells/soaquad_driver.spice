* soaquad switch driver, one per DAC cell
.subckt soaquad_driver clk rst_n ctl_ap ctl_an ctl_bp ctl_bn gate_ap gate_an gate_bp gate_bn vddd vss

* local clock, held low by reset
Xclk_nand_p1 clkb clk vddd vddd sg13_lv_pmos w=1u l=0.13u             ; the only gate on clk
Xclk_nand_p2 clkb rst_n vddd vddd sg13_lv_pmos w=1u l=0.13u           ; as p1
Xclk_nand_n1 clkb clk clk_stack vss sg13_lv_nmos w=1u l=0.13u         ; series pair, about one 0.5 um device
Xclk_nand_n2 clk_stack rst_n vss vss sg13_lv_nmos w=1u l=0.13u        ; as n1
Xclk_inv_p clkd clkb vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2         ; 4 pull-up clock gates and the masters, about 100 fF
Xclk_inv_n clkd clkb vss vss sg13_lv_nmos w=2u l=0.13u                ; its fall starts every rising gate

* reset
Xrst_inv_p rst rst_n vddd vddd sg13_lv_pmos w=1u l=0.13u              ; drives 5 reset gates, about 7 fF
Xrst_inv_n rst rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u             ; half the pmos

* masters
* A master node falls only while clk is high and rises only while clk is low,
* so the old gate's pull-up is still on when clkd falls and takes that edge's
* feedthrough. ctl sits next to the node to keep the clocked devices' charge
* off it. Between those phases the master's own gate holds it: a low gate
* opens a second pull-up beside the clocked one, which ctl still gates, so it
* never fights the capture, and a high gate holds the master low through a
* weak pull-down that the clocked pull-up overcomes at the falling edge.
Xm_clk_n m_down clkd vss vss sg13_lv_nmos w=1u l=0.13u                ; shared, since at most one ctl is high while clk is low

Xm_ap_clk m_ap_up clkd vddd vddd sg13_lv_pmos w=2u l=0.13u            ; turns the old pull-up off well before its pull-down starts
Xm_ap_hold_p m_ap_up gate_ap vddd vddd sg13_lv_pmos w=0.3u l=0.13u    ; only holds against leakage
Xm_ap_ctl_p m_ap ctl_ap m_ap_up vddd sg13_lv_pmos w=2u l=0.13u        ; series with m_ap_clk
Xm_ap_ctl_n m_ap ctl_ap m_down vss sg13_lv_nmos w=1u l=0.13u          ; sets the setup, 50 ps at slow_cold on about 45 fF
Xm_ap_hold_n m_ap gate_ap vss vss sg13_lv_nmos w=0.15u l=1u          ; long and narrow, so the clocked pull-up meets almost no fight
Xm_ap_rst m_ap rst_n vddd vddd sg13_lv_pmos w=2u l=0.13u              ; in reset the master only pulls up, and outruns hold_n

Xm_an_clk m_an_up clkd vddd vddd sg13_lv_pmos w=2u l=0.13u
Xm_an_hold_p m_an_up gate_an vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xm_an_ctl_p m_an ctl_an m_an_up vddd sg13_lv_pmos w=2u l=0.13u
Xm_an_ctl_n m_an ctl_an m_down vss sg13_lv_nmos w=1u l=0.13u
Xm_an_hold_n m_an gate_an vss vss sg13_lv_nmos w=0.15u l=1u
Xm_an_rst m_an rst_n vddd vddd sg13_lv_pmos w=2u l=0.13u

Xm_bp_clk m_bp_up clkd vddd vddd sg13_lv_pmos w=2u l=0.13u
Xm_bp_hold_p m_bp_up gate_bp vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xm_bp_ctl_p m_bp ctl_bp m_bp_up vddd sg13_lv_pmos w=2u l=0.13u
Xm_bp_ctl_n m_bp ctl_bp m_down vss sg13_lv_nmos w=1u l=0.13u
Xm_bp_hold_n m_bp gate_bp vss vss sg13_lv_nmos w=0.15u l=1u
Xm_bp_rst m_bp rst_n vddd vddd sg13_lv_pmos w=2u l=0.13u

* bn resets to on, so reset also cuts its pull-ups
Xm_bn_clk m_bn_up clkd vddd vddd sg13_lv_pmos w=3.3u l=0.13u          ; three in series match the others' pair, 3 um left bn falling 3 ps late
Xm_bn_hold_p m_bn_up gate_bn vddd vddd sg13_lv_pmos w=0.3u l=0.13u    ; as the others' hold_p
Xm_bn_cut m_bn_mid rst m_bn_up vddd sg13_lv_pmos w=3.3u l=0.13u       ; open in reset, so reset never fights ctl_bn
Xm_bn_ctl_p m_bn ctl_bn m_bn_mid vddd sg13_lv_pmos w=3.3u l=0.13u     ; as m_bn_clk
Xm_bn_ctl_n m_bn ctl_bn m_down vss sg13_lv_nmos w=1u l=0.13u
Xm_bn_hold_n m_bn gate_bn vss vss sg13_lv_nmos w=0.15u l=1u
Xm_bn_rst m_bn rst vss vss sg13_lv_nmos w=1u l=0.13u                  ; as the others' reset pull-ups

* output stages
Xout_ap m_ap clkd busy_b gate_an gate_ap down_ap vddd vss soaquad_driver_out
Xout_an m_an clkd busy_b gate_ap gate_an down_an vddd vss soaquad_driver_out
Xout_bp m_bp clkd busy_a gate_bn gate_bp down_bp vddd vss soaquad_driver_out
Xout_bn m_bn clkd busy_a gate_bp gate_bn down_bn vddd vss soaquad_driver_out

* idle pair held low while clk is high
* The next gate's master is already low, so its own pull-down is off. Joining
* the pair's two pull-down nodes lends it the other gate's, whose master is
* high, through busy. The active pair's high gate has neither busy nor
* partner on, so joining its pair's nodes leaves it alone.
Xjoin_a down_ap clkd down_an vss sg13_lv_nmos w=0.3u l=0.13u          ; holds against leakage, small to keep the falling-edge overlap short
Xjoin_b down_bp clkd down_bn vss sg13_lv_nmos w=0.3u l=0.13u          ; as join_a

* pair sensing
* busy_a is high while a gate of pair A is high. A gate of the other pair only
* falls once busy is up, which comes two stages after the new gate has crossed
* the sensing NOR, and by then the new gate is above 0.9 vddd. Only one pair
* goes idle at a time, so both NORs share their reset cut.
Xidle_rp idle_top rst vddd vddd sg13_lv_pmos w=1.2u l=0.13u         ; cuts both pull-ups in reset, wide to stay out of the way
Xidle_a_p1 idle_a_mid gate_ap idle_top vddd sg13_lv_pmos w=0.6u l=0.13u   ; small, so either gate trips it alike
Xidle_a_p2 idle_a gate_an idle_a_mid vddd sg13_lv_pmos w=0.6u l=0.13u ; as p1
Xidle_a_n1 idle_a gate_ap vss vss sg13_lv_nmos w=0.3u l=0.13u         ; slow pull on busy's input, the handover delay
Xidle_a_n2 idle_a gate_an vss vss sg13_lv_nmos w=0.3u l=0.13u         ; as n1
Xidle_a_rn idle_a rst vss vss sg13_lv_nmos w=1u l=0.13u           ; in reset busy comes up before bn does
Xbusy_a_p busy_a idle_a vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2      ; two 5 um pull-down gates and two 4 um keepers
Xbusy_a_n busy_a idle_a vss vss sg13_lv_nmos w=2u l=0.13u             ; half the pmos

Xidle_b_p1 idle_b_mid gate_bp idle_top vddd sg13_lv_pmos w=0.6u l=0.13u
Xidle_b_p2 idle_b gate_bn idle_b_mid vddd sg13_lv_pmos w=0.6u l=0.13u
Xidle_b_n1 idle_b gate_bp vss vss sg13_lv_nmos w=0.3u l=0.13u
Xidle_b_n2 idle_b gate_bn vss vss sg13_lv_nmos w=0.3u l=0.13u
Xidle_b_rn idle_b rst vss vss sg13_lv_nmos w=1u l=0.13u
Xbusy_b_p busy_b idle_b vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2
Xbusy_b_n busy_b idle_b vss vss sg13_lv_nmos w=2u l=0.13u
.ends soaquad_driver

* output stage, the slave of its register
* The pull-up conducts while clkd is low and the master is low. The pull-down
* waits for the master and for the other pair (busy) or this pair's other gate
* (partner). While the other pair is idle the keeper bypasses the clocked
* pull-up, so the high gate stays on its low master through clk high.
* When clkd rises the clocked pull-up lets go and its channel charge lifts the
* high gate by about 20 mV. A weak keeper (0.3 um) took 1.5 ns to bring it
* back, and every cell's common node and output followed, so the keeper is
* wide. It lets go when the other pair gets busy, as the pull-down starts.
.subckt soaquad_driver_out master clkd busy partner gate down vddd vss
Xup_data up master vddd vddd sg13_lv_pmos w=16u l=0.13u ng=4          ; at the rail, keeps the master off the gate's swing
Xup_clock gate clkd up vddd sg13_lv_pmos w=8u l=0.13u ng=2            ; half the data device, halves the feedthrough dip
Xkeep gate busy up vddd sg13_lv_pmos w=4u l=0.13u ng=2               ; returns the feedthrough in about 100 ps at typ
Xdown_busy gate busy down vss sg13_lv_nmos w=5u l=0.13u ng=2          ; 130 fF in about 100 ps at typ
Xdown_partner gate partner down vss sg13_lv_nmos w=6u l=0.13u ng=2    ; holds the active pair's low gate while the other pair is idle
Xdown_data down master vss vss sg13_lv_nmos w=5u l=0.13u ng=2         ; as down_busy
.ends soaquad_driver_out

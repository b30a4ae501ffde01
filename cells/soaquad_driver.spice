* soaquad switch driver, one per DAC cell
.subckt soaquad_driver clk rst_n ctl_ap ctl_an ctl_bp ctl_bn gate_ap gate_an gate_bp gate_bn vddd vss

* local clock buffer
Xclk_inv_p clkb clk vddd vddd sg13_lv_pmos w=2u l=0.13u     ; the only gate on clk
Xclk_inv_n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u       ; half the pmos
Xclk_buf_p clkd clkb vddd vddd sg13_lv_pmos w=2u l=0.13u    ; 8 register gates, about 5 um
Xclk_buf_n clkd clkb vss vss sg13_lv_nmos w=1u l=0.13u      ; half the pmos

* reset, active high copy
Xrst_inv_p rst rst_n vddd vddd sg13_lv_pmos w=0.3u l=0.13u  ; static, minimum
Xrst_inv_n rst rst_n vss vss sg13_lv_nmos w=0.15u l=0.13u   ; static, minimum

* retiming registers
Xreg_ap ctl_ap clkd clkb rst rst_n slave_ap drive_ap vddd vss soaquad_driver_reg0
Xreg_an ctl_an clkd clkb rst rst_n slave_an drive_an vddd vss soaquad_driver_reg0
Xreg_bp ctl_bp clkd clkb rst rst_n slave_bp drive_bp vddd vss soaquad_driver_reg0
Xreg_bn ctl_bn clkd clkb rst rst_n slave_bn drive_bn vddd vss soaquad_driver_reg1

* pair sensing
* A gate may only be pulled down while a gate of the other pair is high. If the
* old switch let go first, the common node would lose its path and drop, which
* puts the cascode and the unit source in triode on every clock.
Xsense_a gate_ap gate_an idle_a vddd vss soaquad_driver_sense
Xsense_b gate_bp gate_bn idle_b vddd vss soaquad_driver_sense

* output stages
Xout_ap drive_ap slave_ap idle_b gate_ap vddd vss soaquad_driver_out
Xout_an drive_an slave_an idle_b gate_an vddd vss soaquad_driver_out
Xout_bp drive_bp slave_bp idle_a gate_bp vddd vss soaquad_driver_out
Xout_bn drive_bn slave_bn idle_a gate_bn vddd vss soaquad_driver_out
.ends soaquad_driver

* master-slave register, loads on the falling clk edge, reset clears the gate
* Reset enters only through the weak hold gates, so the forward path is the same
* in all four registers and both loops have one operating point with rst_n low.
.subckt soaquad_driver_reg0 d clkd clkb rst rst_n slave drive vddd vss
Xmi_p1 mi_p d vddd vddd sg13_lv_pmos w=1u l=0.13u              ; master input, beats the hold gate
Xmi_p2 master clkb mi_p vddd sg13_lv_pmos w=1u l=0.13u         ; series with mi_p1
Xmi_n2 master clkd mi_n vss sg13_lv_nmos w=0.5u l=0.13u        ; half the pmos
Xmi_n1 mi_n d vss vss sg13_lv_nmos w=0.5u l=0.13u              ; half the pmos
Xmo_p master_q master vddd vddd sg13_lv_pmos w=2u l=0.13u      ; charges the slave node
Xmo_n master_q master vss vss sg13_lv_nmos w=1u l=0.13u        ; half the pmos

* master hold, nand(master_q, rst_n)
Xmf_p1 master master_q vddd vddd sg13_lv_pmos w=0.15u l=2u     ; weak, loses to the input
Xmf_p2 master rst_n vddd vddd sg13_lv_pmos w=0.15u l=2u        ; weak reset
Xmf_n1 master master_q mf_n vss sg13_lv_nmos w=0.15u l=1u      ; series pair matches one l=2u
Xmf_n2 mf_n rst_n vss vss sg13_lv_nmos w=0.15u l=1u            ; series pair matches one l=2u

Xsg_n slave clkb master_q vss sg13_lv_nmos w=1.5u l=0.13u      ; slave gate, sets the clock delay
Xsg_p slave clkd master_q vddd sg13_lv_pmos w=1.5u l=0.13u     ; same as the nmos
Xso_p drive slave vddd vddd sg13_lv_pmos w=3u l=0.13u          ; drives 6 um pull-up
Xso_n drive slave vss vss sg13_lv_nmos w=1.5u l=0.13u          ; half the pmos

* slave hold, nor(drive, rst)
Xsf_p1 sf_p drive vddd vddd sg13_lv_pmos w=0.15u l=1u          ; series pair matches one l=2u
Xsf_p2 slave rst sf_p vddd sg13_lv_pmos w=0.15u l=1u           ; series pair matches one l=2u
Xsf_n1 slave drive vss vss sg13_lv_nmos w=0.15u l=2u           ; weak, loses to the slave gate
Xsf_n2 slave rst vss vss sg13_lv_nmos w=0.15u l=2u             ; weak reset
.ends soaquad_driver_reg0

* as reg0, but reset sets the gate
.subckt soaquad_driver_reg1 d clkd clkb rst rst_n slave drive vddd vss
Xmi_p1 mi_p d vddd vddd sg13_lv_pmos w=1u l=0.13u              ; master input, beats the hold gate
Xmi_p2 master clkb mi_p vddd sg13_lv_pmos w=1u l=0.13u         ; series with mi_p1
Xmi_n2 master clkd mi_n vss sg13_lv_nmos w=0.5u l=0.13u        ; half the pmos
Xmi_n1 mi_n d vss vss sg13_lv_nmos w=0.5u l=0.13u              ; half the pmos
Xmo_p master_q master vddd vddd sg13_lv_pmos w=2u l=0.13u      ; charges the slave node
Xmo_n master_q master vss vss sg13_lv_nmos w=1u l=0.13u        ; half the pmos

* master hold, nor(master_q, rst)
Xmf_p1 mf_p master_q vddd vddd sg13_lv_pmos w=0.15u l=1u       ; series pair matches one l=2u
Xmf_p2 master rst mf_p vddd sg13_lv_pmos w=0.15u l=1u          ; series pair matches one l=2u
Xmf_n1 master master_q vss vss sg13_lv_nmos w=0.15u l=2u       ; weak, loses to the input
Xmf_n2 master rst vss vss sg13_lv_nmos w=0.15u l=2u            ; weak reset

Xsg_n slave clkb master_q vss sg13_lv_nmos w=1.5u l=0.13u      ; slave gate, sets the clock delay
Xsg_p slave clkd master_q vddd sg13_lv_pmos w=1.5u l=0.13u     ; same as the nmos
Xso_p drive slave vddd vddd sg13_lv_pmos w=3u l=0.13u          ; drives 6 um pull-up
Xso_n drive slave vss vss sg13_lv_nmos w=1.5u l=0.13u          ; half the pmos

* slave hold, nand(drive, rst_n)
Xsf_p1 slave drive vddd vddd sg13_lv_pmos w=0.15u l=2u         ; weak, loses to the slave gate
Xsf_p2 slave rst_n vddd vddd sg13_lv_pmos w=0.15u l=2u         ; weak reset
Xsf_n1 slave drive sf_n vss sg13_lv_nmos w=0.15u l=1u          ; series pair matches one l=2u
Xsf_n2 sf_n rst_n vss vss sg13_lv_nmos w=0.15u l=1u            ; series pair matches one l=2u
.ends soaquad_driver_reg1

* nor of one pair's gates, low while that pair has a gate high
.subckt soaquad_driver_sense gate_p gate_n idle vddd vss
Xp1 mid gate_p vddd vddd sg13_lv_pmos w=0.8u l=0.13u           ; series pull-up, keeps the threshold high
Xp2 idle gate_n mid vddd sg13_lv_pmos w=0.8u l=0.13u           ; series pull-up, keeps the threshold high
Xn1 idle gate_p vss vss sg13_lv_nmos w=0.6u l=0.13u            ; fast fall, small load on the gate
Xn2 idle gate_n vss vss sg13_lv_nmos w=0.6u l=0.13u            ; fast fall, small load on the gate
.ends soaquad_driver_sense

* output stage
* The pull-down waits for its own register (slave low) and for the other pair
* (idle low). A weak keeper holds the low gate of the active pair.
.subckt soaquad_driver_out drive slave idle gate vddd vss
Xpull_up gate drive vddd vddd sg13_lv_pmos w=6u l=0.13u ng=3   ; 60 fF in about 70 ps
Xpull_down gate pull vss vss sg13_lv_nmos w=4u l=0.13u ng=2    ; 60 fF in about 50 ps
Xkeep gate drive vss vss sg13_lv_nmos w=0.15u l=1u             ; leakage only
Xnor_p1 nor_mid idle vddd vddd sg13_lv_pmos w=1.5u l=0.13u     ; fast turn-on of the pull-down
Xnor_p2 pull slave nor_mid vddd sg13_lv_pmos w=1.5u l=0.13u    ; series with nor_p1
Xnor_n1 pull idle vss vss sg13_lv_nmos w=0.3u l=0.13u          ; minimum, idle only rises after a handover
Xnor_n2 pull slave vss vss sg13_lv_nmos w=0.3u l=0.13u         ; releases a rising gate
.ends soaquad_driver_out

* One driver on four MSB switch gates, for the driver benches.
* Needs vdd and the sources clk_source, rst_source, ap_source, an_source,
* bp_source and bn_source.

Vdd vddd 0 {vdd}
Rclk clk_source clk 50
Rrst rst_source rst_n 50
Rap ap_source ctl_ap 50
Ran an_source ctl_an 50
Rbp bp_source ctl_bp 50
Rbn bn_source ctl_bn 50

Xdriver clk rst_n ctl_ap ctl_an ctl_bp ctl_bn gate_ap gate_an gate_bp gate_bn vddd 0 soaquad_driver

* MSB switch gates, channel held at the common-node level
Vcommon common_source 0 0.4
Rcommon common_source common 1k
Xsw_ap common gate_ap common 0 sg13_lv_nmos w=40u l=0.13u ng=8
Xsw_an common gate_an common 0 sg13_lv_nmos w=40u l=0.13u ng=8
Xsw_bp common gate_bp common 0 sg13_lv_nmos w=40u l=0.13u ng=8
Xsw_bn common gate_bn common 0 sg13_lv_nmos w=40u l=0.13u ng=8
Cwire_ap gate_ap 0 8f
Cwire_an gate_an 0 8f
Cwire_bp gate_bp 0 8f
Cwire_bn gate_bn 0 8f

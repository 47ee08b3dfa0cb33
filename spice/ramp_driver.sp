.subckt ramp_driver VDDD VSS CLK D SW DW

* data inverter, min size
xm1 d_bar D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xm2 d_bar D VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* set and reset gates, open while clk is low
* min nmos and short pmos pairs keep the clk load near 2 fF
* the clk pmos sits next to the output node, since clk arrives last and the
* inner node is then already charged
xm3 set CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xm4 set d_bar VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xm5 set_mid d_bar VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xm6 set CLK set_mid VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xm7 reset CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xm8 reset D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xm9 reset_mid D VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xm10 reset CLK reset_mid VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* output latch, cross-coupled nor pair
* an output rises only after the other has fallen, so the switch gates are
* low together for a moment and never high together
* wide set and reset pull-downs, falling edge leads
xm11 SW set VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xm15 DW reset VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* narrow cross pull-downs, they only hold and fight the rising edge
xm12 SW DW VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm16 DW SW VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* series pmos, rising edge lags for a low crossing
xm13 sw_mid set VDDD VDDD sg13_lv_pmos w=0.8u l=0.13u ng=1
xm14 SW DW sw_mid VDDD sg13_lv_pmos w=0.8u l=0.13u ng=1
xm17 dw_mid reset VDDD VDDD sg13_lv_pmos w=0.8u l=0.13u ng=1
xm18 DW SW dw_mid VDDD sg13_lv_pmos w=0.8u l=0.13u ng=1

.ends

step: full-scale steps through the logic and drivers, 0 to 255 and back
.include $ROOT/benches/whole_circuit.inc

* awake from the start
vpd pd_source 0 0
xpd PD pd_source VDDD 0 sg13g2_buf_1
vreset reset_source 0 pwl(0 0 100n 0 100.1n {vddd})
xreset RST_N reset_source VDDD 0 sg13g2_buf_1

* code 255 from 1000 ns and code 0 from 1200 ns; each lands on the falling edge 50 ns later
vcode0 code0_source 0 pwl(0 0 1000n 0 1000.1n {vddd} 1200n {vddd} 1200.1n 0)
xcode0 CODE0 code0_source VDDD 0 sg13g2_buf_1
vcode1 code1_source 0 pwl(0 0 1000n 0 1000.1n {vddd} 1200n {vddd} 1200.1n 0)
xcode1 CODE1 code1_source VDDD 0 sg13g2_buf_1
vcode2 code2_source 0 pwl(0 0 1000n 0 1000.1n {vddd} 1200n {vddd} 1200.1n 0)
xcode2 CODE2 code2_source VDDD 0 sg13g2_buf_1
vcode3 code3_source 0 pwl(0 0 1000n 0 1000.1n {vddd} 1200n {vddd} 1200.1n 0)
xcode3 CODE3 code3_source VDDD 0 sg13g2_buf_1
vcode4 code4_source 0 pwl(0 0 1000n 0 1000.1n {vddd} 1200n {vddd} 1200.1n 0)
xcode4 CODE4 code4_source VDDD 0 sg13g2_buf_1
vcode5 code5_source 0 pwl(0 0 1000n 0 1000.1n {vddd} 1200n {vddd} 1200.1n 0)
xcode5 CODE5 code5_source VDDD 0 sg13g2_buf_1
vcode6 code6_source 0 pwl(0 0 1000n 0 1000.1n {vddd} 1200n {vddd} 1200.1n 0)
xcode6 CODE6 code6_source VDDD 0 sg13g2_buf_1
vcode7 code7_source 0 pwl(0 0 1000n 0 1000.1n {vddd} 1200n {vddd} 1200.1n 0)
xcode7 CODE7 code7_source VDDD 0 sg13g2_buf_1

xdut VDDA VDDD 0 IREF PD RST_N CLK CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OUT felspar_ramp
cload OUT 0 1p

.control
set num_threads=1
* the logic's bridges make ngspice cut trtol to 1; the analog edges set the step, so the default is restored
option method=gear reltol=1e-4 xtrtol=7
save v(OUT)
shell cp $ROOT/build/rtl/ramp_logic.vvp .
tran 0.05n 1450n 0 0.5n
linearize v(OUT)
wrdata step.txt v(OUT)
.endc
.end

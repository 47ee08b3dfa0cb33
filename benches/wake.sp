wake: power-down released at mid-scale, the output against its value 2 us later
.include $ROOT/benches/whole_circuit.inc

* power-down and reset released together at 200 ns
* the logic sleeps in reset, so code 128 is not waiting in the register: it is taken
* on the rising edge at 225 ns and reaches the switches at 250 ns, and those 50 ns count
vpd pd_source 0 pwl(0 {vddd} 200n {vddd} 200.1n 0)
xpd PD pd_source VDDD 0 sg13g2_buf_1
vreset reset_source 0 pwl(0 0 200n 0 200.1n {vddd})
xreset RST_N reset_source VDDD 0 sg13g2_buf_1

* code 128 throughout, then code 0 from 2300 ns and 255 from 2600 ns for the LSB
vcode0 code0_source 0 pwl(0 0 2600n 0 2600.1n {vddd})
xcode0 CODE0 code0_source VDDD 0 sg13g2_buf_1
vcode1 code1_source 0 pwl(0 0 2600n 0 2600.1n {vddd})
xcode1 CODE1 code1_source VDDD 0 sg13g2_buf_1
vcode2 code2_source 0 pwl(0 0 2600n 0 2600.1n {vddd})
xcode2 CODE2 code2_source VDDD 0 sg13g2_buf_1
vcode3 code3_source 0 pwl(0 0 2600n 0 2600.1n {vddd})
xcode3 CODE3 code3_source VDDD 0 sg13g2_buf_1
vcode4 code4_source 0 pwl(0 0 2600n 0 2600.1n {vddd})
xcode4 CODE4 code4_source VDDD 0 sg13g2_buf_1
vcode5 code5_source 0 pwl(0 0 2600n 0 2600.1n {vddd})
xcode5 CODE5 code5_source VDDD 0 sg13g2_buf_1
vcode6 code6_source 0 pwl(0 0 2600n 0 2600.1n {vddd})
xcode6 CODE6 code6_source VDDD 0 sg13g2_buf_1
vcode7 code7_source 0 pwl(0 {vddd} 2300n {vddd} 2300.1n 0 2600n 0 2600.1n {vddd})
xcode7 CODE7 code7_source VDDD 0 sg13g2_buf_1

xdut VDDA VDDD 0 IREF PD RST_N CLK CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OUT felspar_ramp
cload OUT 0 1p

.control
set num_threads=1
* the logic's bridges make ngspice cut trtol to 1; the analog edges set the step, so the default is restored
* abstol 0.1 na: in power-down the supply carries nanoamperes, and the solver's
* nanovolt noise across the decoupling at vdda moves its branch by tens of pa,
* past the default 1 pa, so the step collapsed (40 ns of power-down ran over
* 10 minutes at tt); the figure is read on out, where 0.1 na is nothing
option method=gear reltol=1e-4 xtrtol=7 abstol=1e-10
save v(OUT)
shell cp $ROOT/build/rtl/ramp_logic.vvp .
tran 0.1n 2900n 0 2n
linearize v(OUT)
wrdata wake.txt v(OUT)
.endc
.end

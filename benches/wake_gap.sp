wake_gap: wake-up after code 255 and a 2 us power-down gap, the output against its value 500 ns after the release
* models the sleep between two rows, PD high and RST_N low for 2 us right after a ramp
.include $ROOT/benches/whole_circuit.inc

* only the end of the ramp is run, since the gap starts from the state that code 255
* leaves and no earlier code reaches it, so code 255 alone is held until it settles
* reset held to 50 ns, so code 0 stands at the switches until 100 ns and code 255 from there
* power-down and reset from 300 ns to 2300 ns, released together as in the wake bench
vpd pd_source 0 pwl(0 0 300n 0 300.1n {vddd} 2300n {vddd} 2300.1n 0)
xpd PD pd_source VDDD 0 sg13g2_buf_1
vreset reset_source 0 pwl(0 0 50n 0 50.1n {vddd} 300n {vddd} 300.1n 0 2300n 0 2300.1n {vddd})
xreset RST_N reset_source VDDD 0 sg13g2_buf_1

* code 255 until the middle of the gap, then code 128 waits for the release
vcode0 code0_source 0 pwl(0 {vddd} 1300n {vddd} 1300.1n 0)
xcode0 CODE0 code0_source VDDD 0 sg13g2_buf_1
vcode1 code1_source 0 pwl(0 {vddd} 1300n {vddd} 1300.1n 0)
xcode1 CODE1 code1_source VDDD 0 sg13g2_buf_1
vcode2 code2_source 0 pwl(0 {vddd} 1300n {vddd} 1300.1n 0)
xcode2 CODE2 code2_source VDDD 0 sg13g2_buf_1
vcode3 code3_source 0 pwl(0 {vddd} 1300n {vddd} 1300.1n 0)
xcode3 CODE3 code3_source VDDD 0 sg13g2_buf_1
vcode4 code4_source 0 pwl(0 {vddd} 1300n {vddd} 1300.1n 0)
xcode4 CODE4 code4_source VDDD 0 sg13g2_buf_1
vcode5 code5_source 0 pwl(0 {vddd} 1300n {vddd} 1300.1n 0)
xcode5 CODE5 code5_source VDDD 0 sg13g2_buf_1
vcode6 code6_source 0 pwl(0 {vddd} 1300n {vddd} 1300.1n 0)
xcode6 CODE6 code6_source VDDD 0 sg13g2_buf_1
vcode7 code7_source 0 {vddd}
xcode7 CODE7 code7_source VDDD 0 sg13g2_buf_1

xdut VDDA VDDD 0 IREF PD RST_N CLK CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OUT felspar_ramp
cload OUT 0 1p

.control
set num_threads=1
* abstol 0.1 na as in the wake deck, for the 2 us in power-down
option method=gear reltol=1e-4 xtrtol=7 abstol=1e-10
save v(OUT) v(IREF)
shell cp $ROOT/build/rtl/ramp_logic.vvp .
tran 0.1n 2810n 0 2n
meas tran pin find v(IREF) at=2800n
echo "iref_v = $&pin"
linearize v(OUT)
wrdata wake_gap.txt v(OUT)
.endc
.end

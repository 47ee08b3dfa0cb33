ramp: the whole circuit with its logic, a full 20 MS/s ramp into 1 pF
.include $ROOT/benches/whole_circuit.inc

* power-down and reset released together at 100 ns
vpd pd_source 0 pwl(0 {vddd} 100n {vddd} 100.1n 0)
xpd PD pd_source VDDD 0 sg13g2_buf_1
vreset reset_source 0 pwl(0 0 100n 0 100.1n {vddd})
xreset RST_N reset_source VDDD 0 sg13g2_buf_1

* code k from 450 ns + 50 ns k, so it reaches the switches on the falling edge at 500 ns + 50 ns k
vcode0 code0_source 0 pulse(0 {vddd} 500n 100p 100p 49.9n 100n)
xcode0 CODE0 code0_source VDDD 0 sg13g2_buf_1
vcode1 code1_source 0 pulse(0 {vddd} 550n 100p 100p 99.9n 200n)
xcode1 CODE1 code1_source VDDD 0 sg13g2_buf_1
vcode2 code2_source 0 pulse(0 {vddd} 650n 100p 100p 199.9n 400n)
xcode2 CODE2 code2_source VDDD 0 sg13g2_buf_1
vcode3 code3_source 0 pulse(0 {vddd} 850n 100p 100p 399.9n 800n)
xcode3 CODE3 code3_source VDDD 0 sg13g2_buf_1
vcode4 code4_source 0 pulse(0 {vddd} 1250n 100p 100p 799.9n 1600n)
xcode4 CODE4 code4_source VDDD 0 sg13g2_buf_1
vcode5 code5_source 0 pulse(0 {vddd} 2050n 100p 100p 1599.9n 3200n)
xcode5 CODE5 code5_source VDDD 0 sg13g2_buf_1
vcode6 code6_source 0 pulse(0 {vddd} 3650n 100p 100p 3199.9n 6400n)
xcode6 CODE6 code6_source VDDD 0 sg13g2_buf_1
vcode7 code7_source 0 pulse(0 {vddd} 6850n 100p 100p 6399.9n 12800n)
xcode7 CODE7 code7_source VDDD 0 sg13g2_buf_1

xdut VDDA VDDD 0 IREF PD RST_N CLK CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OUT felspar_ramp
cload OUT 0 1p

.control
set num_threads=1
* the logic's bridges make ngspice cut trtol to 1; the ramp is read only where each
* code has settled, so a loose trtol serves (20 moved the sampled codes by 0.2 uV
* against the default 7 and took 30 % less time); abstol 0.1 na for the
* power-down start, as in the wake bench
option method=gear reltol=3e-4 xtrtol=20 abstol=1e-10
save v(OUT) v(CLK) i(vdda) i(vddd)
shell cp $ROOT/build/rtl/ramp_logic.vvp .
tran 1n 13.5u 0 5n

* the decoder and register draw nothing in icarus, so meas.logic_power adds
* their power from opensta to power_blocks_mw and prints power_mw
meas tran analog avg i(vdda) from=500n to=13300n
meas tran digital avg i(vddd) from=500n to=13300n
let power_vdda = -analog*vdda*1e3
let power_vddd = -digital*vddd*1e3
let power_blocks = power_vdda + power_vddd
echo "power_vdda_mw = $&power_vdda"
echo "power_vddd_mw = $&power_vddd"
echo "power_blocks_mw = $&power_blocks"
wrdata ramp.txt v(OUT) v(CLK)
.endc
.end

sleep: analog supply current in power-down with the logic held in reset
.include $ROOT/benches/whole_circuit.inc

* power-down and reset held, the clock running
vpd pd_source 0 {vddd}
xpd PD pd_source VDDD 0 sg13g2_buf_1
vreset reset_source 0 0
xreset RST_N reset_source VDDD 0 sg13g2_buf_1
vcode0 code0_source 0 0
xcode0 CODE0 code0_source VDDD 0 sg13g2_buf_1
vcode1 code1_source 0 {vddd}
xcode1 CODE1 code1_source VDDD 0 sg13g2_buf_1
vcode2 code2_source 0 0
xcode2 CODE2 code2_source VDDD 0 sg13g2_buf_1
vcode3 code3_source 0 {vddd}
xcode3 CODE3 code3_source VDDD 0 sg13g2_buf_1
vcode4 code4_source 0 0
xcode4 CODE4 code4_source VDDD 0 sg13g2_buf_1
vcode5 code5_source 0 {vddd}
xcode5 CODE5 code5_source VDDD 0 sg13g2_buf_1
vcode6 code6_source 0 0
xcode6 CODE6 code6_source VDDD 0 sg13g2_buf_1
vcode7 code7_source 0 {vddd}
xcode7 CODE7 code7_source VDDD 0 sg13g2_buf_1

xdut VDDA VDDD 0 IREF PD RST_N CLK CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OUT felspar_ramp
cload OUT 0 1p

.control
set num_threads=1
* the logic's bridges make ngspice cut trtol to 1; the analog edges set the step, so the default is restored
* abstol 0.1 na: in power-down the supply carries nanoamperes, and the solver's
* nanovolt noise across the decoupling at vdda moves its branch by tens of pa,
* past the default 1 pa, so the step collapsed (40 ns of power-down ran over
* 10 minutes at tt); the sleep figures are averages over 200 ns, 4.7 na and more
option method=gear reltol=1e-4 xtrtol=7 abstol=1e-10
save i(vdda) v(OUT)
shell cp $ROOT/build/rtl/ramp_logic.vvp .
* the transient starts from the power-down operating point, so four clock periods
* of it hold the sleeping state, and the last four are averaged
tran 1n 400n 0 10n
meas tran analog avg i(vdda) from=200n to=400n
meas tran out_level avg v(OUT) from=200n to=400n
let ivdda = -analog*1e6
let out_mv = out_level*1e3
echo "ivdda_ua = $&ivdda"
echo "out_sleep_mv = $&out_mv"
.endc
.end

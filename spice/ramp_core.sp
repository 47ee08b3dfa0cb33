.subckt ramp_cell VDDA VBP VBPC SUM DUMP SW DW units=16
* unit 0.39 uA, wl 8 um2 for about 1 % sigma, vdsat near 0.16 v
* the kit draws one width for a device with m, so a cell of any size keeps an
* error of 4 nm / w, which 2 um holds near 0.2 %
xsource node_s VBP VDDA VDDA sg13_lv_pmos w=2u l=4u m={units}
* long enough for gain, vds near vdsat plus 0.15 v at ss_cold
xcascode node_c VBPC node_s VDDA sg13_lv_pmos w=0.8u l=0.5u m={units}
* own n-well on node_c, so no body effect
* 4 um per 16 units, vsg near 0.57 v at ss_cold
xsum node_c SW SUM node_c sg13_lv_pmos w={max(0.5, units/4)*1u} l=0.13u
xdump node_c DW DUMP node_c sg13_lv_pmos w={max(0.5, units/4)*1u} l=0.13u
.ends

.subckt ramp_fvf VDDA VSS SUM IOUT VBPF VBN VBNF VBNC VBNK VBNS GX G3
* ib 190 ua into m1 plus 10 ua for the level shift
xib X VBPF VDDA VDDA sg13_lv_pmos w=16u l=1u m=20
* w/l 300 for gm near 3.5 ms at 190 ua
xm1 node_1 VBN SUM VSS sg13_lv_nmos w=90u l=0.3u
* a lone m1 has an intrinsic gain of only 20 to 30 here, so it is cascoded
xm1c X VBNF node_1 VSS sg13_lv_nmos w=80u l=0.3u

* level shift, keeps m1 and its cascode out of triode at ff_hot
xshift X GX VSS rppd w=1u l=145u
* about 3 pf against the 1.8 pf of the m3 and m5 gates, so a step passes the
* shift at nearly full gain; at 1.35 pf the slow part left the extracted step at
* ss_cold 52 ns long
xbypass X GX cap_cmim w=45u l=45u
xsink GX VBNS VSS VSS sg13_lv_nmos w=2u l=1u m=2

* dominant pole, about 57 degrees at tt
xcomp X VSS cap_cmim w=16u l=16u

* m3 sinks ib plus the array current, m5 copies a quarter of it
* 160 um of m3, since at 80 um both sat at the edge of triode at full scale and
* their mismatch bowed the output by 0.2 lsb sigma at code 128
xm3 node_3 G3 VSS VSS sg13_lv_nmos w=20u l=0.5u m=8
xm3c SUM VBNC node_3 VSS sg13_lv_nmos w=20u l=0.3u m=8
xm5 node_5 G3 VSS VSS sg13_lv_nmos w=20u l=0.5u m=2
xm5c node_5c VBNC node_5 VSS sg13_lv_nmos w=20u l=0.3u m=2
* a second cascode near the summing node level, so node_5 sees what node_3 sees
xm5cc IOUT VBNK node_5c VSS sg13_lv_nmos w=60u l=0.3u
.ends

.subckt ramp_core VDDA VSS SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15 SW16 SW17 SW18 DW0 DW1 DW2 DW3 DW4 DW5 DW6 DW7 DW8 DW9 DW10 DW11 DW12 DW13 DW14 DW15 DW16 DW17 DW18 VBP VBPC VBPF VBN VBNF VBNC VBNK VBNS SUM IOUT GX G3
xu0 VDDA VBP VBPC SUM DUMP SW0 DW0 ramp_cell units=16
xu1 VDDA VBP VBPC SUM DUMP SW1 DW1 ramp_cell units=16
xu2 VDDA VBP VBPC SUM DUMP SW2 DW2 ramp_cell units=16
xu3 VDDA VBP VBPC SUM DUMP SW3 DW3 ramp_cell units=16
xu4 VDDA VBP VBPC SUM DUMP SW4 DW4 ramp_cell units=16
xu5 VDDA VBP VBPC SUM DUMP SW5 DW5 ramp_cell units=16
xu6 VDDA VBP VBPC SUM DUMP SW6 DW6 ramp_cell units=16
xu7 VDDA VBP VBPC SUM DUMP SW7 DW7 ramp_cell units=16
xu8 VDDA VBP VBPC SUM DUMP SW8 DW8 ramp_cell units=16
xu9 VDDA VBP VBPC SUM DUMP SW9 DW9 ramp_cell units=16
xu10 VDDA VBP VBPC SUM DUMP SW10 DW10 ramp_cell units=16
xu11 VDDA VBP VBPC SUM DUMP SW11 DW11 ramp_cell units=16
xu12 VDDA VBP VBPC SUM DUMP SW12 DW12 ramp_cell units=16
xu13 VDDA VBP VBPC SUM DUMP SW13 DW13 ramp_cell units=16
xu14 VDDA VBP VBPC SUM DUMP SW14 DW14 ramp_cell units=16
xb1 VDDA VBP VBPC SUM DUMP SW15 DW15 ramp_cell units=1
xb2 VDDA VBP VBPC SUM DUMP SW16 DW16 ramp_cell units=2
xb4 VDDA VBP VBPC SUM DUMP SW17 DW17 ramp_cell units=4
xb8 VDDA VBP VBPC SUM DUMP SW18 DW18 ramp_cell units=8

* dump held near the summing node level, so node_c stays put when a cell is
* steered. With the dump at VSS a full-scale step moved every node_c by 20 mV
* and kicked VBPC and VBP into a 35 ns tail.
xdump_load DUMP DUMP VSS VSS sg13_lv_nmos w=16u l=2u

xbuffer VDDA VSS SUM IOUT VBPF VBN VBNF VBNC VBNK VBNS GX G3 ramp_fvf
.ends
